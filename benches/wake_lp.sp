hawref wake-up from EN, low-power mode

* supply through 1 Ohm, pins through a 1 kOhm driver
Vsupply vdd_src 0 {vdd}
Rsupply vdd_src vdd 1
Ven en_src 0 dc {vdd} pwl(0 0 1u 0 1.002u {vdd})
Ren en_src en 1k
Vfast fast_src 0 0
Rfast fast_src fast 1k

.include benches/code16.inc

* final value, the enabled operating point with EN at its dc level
.control
set wr_vecnames
op
wrdata final.txt v(vref)
let vref_final_mv = v(vref) * 1000
print vref_final_mv
tran 10n 31u
wrdata wake.txt v(vref)
.endc

.end
