hawref operating point, code 16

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
.endc

.end
