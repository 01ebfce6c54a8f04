hawref operating point, code 16

* supply through 1 Ohm, pins through a 1 kOhm driver
Vsupply vdd_src 0 {vdd}
Rsupply vdd_src vdd 1
Ven en_src 0 {vdd}
Ren en_src en 1k
Vfast fast_src 0 {vdd}
Rfast fast_src fast 1k

.include benches/code16.inc

.control
op
let vref_fast_mv = v(vref) * 1000
let va_mv = v(xdut.va) * 1000
let vg_mv = v(xdut.vg) * 1000
print vref_fast_mv va_mv vg_mv
alter vfast dc=0
op
let vref_lp_mv = v(vref) * 1000
print vref_lp_mv

* dc line regulation, fast mode, 1.08 to 1.32 V with the pins at the supply
alter vfast dc=1.08
alter ven dc=1.08
alter vsupply dc=1.08
op
let vref_low = v(vref)
alter vfast dc=1.32
alter ven dc=1.32
alter vsupply dc=1.32
op
let line_reg_mv_per_v = (v(vref) - op3.vref_low) * 1000 / 0.24
print line_reg_mv_per_v
.endc

.end
