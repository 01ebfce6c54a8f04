hawref supply rejection, fast mode

* supply through 1 Ohm, pins through a 1 kOhm driver
Vsupply vdd_src 0 dc {vdd} ac 1
Rsupply vdd_src vdd 1
Ven en_src 0 {vdd}
Ren en_src en 1k
Vfast fast_src 0 {vdd}
Rfast fast_src fast 1k

.include benches/code16.inc

.control
set wr_singlescale
set wr_vecnames
ac dec 20 1k 10meg
meas ac gain_100k find vdb(vref) at=100k
let psrr_fast_db = -gain_100k
print psrr_fast_db

* the curve, for the datasheet
let rejection_db = -vdb(vref)
wrdata psrr.txt rejection_db
.endc

.end
