hawref supply current, fast then low-power mode

* supply through 1 Ohm, pins through a 1 kOhm driver
Vsupply vdd_src 0 {vdd}
Rsupply vdd_src vdd 1
Ven en_src 0 {vdd}
Ren en_src en 1k
Vfast fast_src 0 dc {vdd} pwl(0 {vdd} 20u {vdd} 20.002u 0)
Rfast fast_src fast 1k

.include benches/code16.inc

.control
tran 20n 60u
meas tran idd_fast avg i(vsupply) from=10u to=20u
meas tran idd_lp avg i(vsupply) from=50u to=60u
let idd_fast_ua = -idd_fast * 1e6
let idd_lp_ua = -idd_lp * 1e6
print idd_fast_ua idd_lp_ua
.endc

.end
