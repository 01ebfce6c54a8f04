hawref wake-up from EN shortly after a power-down, fast mode

* supply through 1 Ohm, pins through a 1 kOhm driver
* EN high at 1 us, low {off} before 5 us and high again at 5 us, so the
* second wake-up starts with the core's nodes still charged
Vsupply vdd_src 0 {vdd}
Rsupply vdd_src vdd 1
Ven en_src 0 dc {vdd} pwl(0 0 1u 0 1.002u {vdd} {5u-off-2n} {vdd} {5u-off} 0 5u 0 5.002u {vdd})
Ren en_src en 1k
Vfast fast_src 0 {vdd}
Rfast fast_src fast 1k

.include benches/code16.inc

* final value, the enabled operating point with EN at its dc level
.control
set wr_vecnames
op
wrdata final.txt v(vref)
let vref_final_mv = v(vref) * 1000
print vref_final_mv
* 6 us after the second edge, so that a slow wake-up still gives a figure
tran 2n 11u
wrdata wake.txt v(vref)
.endc

.end
