hawref power-down current

.param fast=0
* supply through 1 Ohm, pins through a 1 kOhm driver
Vsupply vdd_src 0 {vdd}
Rsupply vdd_src vdd 1
Ven en_src 0 0
Ren en_src en 1k
Vfast fast_src 0 {fast*vdd}
Rfast fast_src fast 1k

.include benches/code16.inc

.control
tran 20n 10u
meas tran idd_pd avg i(vsupply) from=5u to=10u
let idd_pd_na = -idd_pd * 1e9
print idd_pd_na
.endc

.end
