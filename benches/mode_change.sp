hawref mode change with EN high, fast to low power at 5 us and back at 65 us

* supply through 1 Ohm, pins through a 1 kOhm driver
Vsupply vdd_src 0 {vdd}
Rsupply vdd_src vdd 1
Ven en_src 0 {vdd}
Ren en_src en 1k
Vfast fast_src 0 dc {vdd} pwl(0 {vdd} 5u {vdd} 5.002u 0 65u 0 65.002u {vdd})
Rfast fast_src fast 1k

.include benches/code16.inc

* final values, the enabled operating point in each mode, FAST at its dc level
.control
set wr_vecnames
set wr_singlescale
op
wrdata final_fast.txt v(vref)
let vref_fast_mv = v(vref) * 1000
print vref_fast_mv

alter vfast dc = 0
op
wrdata final_lp.txt v(vref)
let vref_lp_mv = v(vref) * 1000
print vref_lp_mv

* each mode change takes tens of microseconds at the slow corner, so 60 us
* in low power and 100 us after the return
tran 50n 165u
wrdata mode.txt v(vref)
.endc

.end
