hawref wake-up from EN after a power-down, fast mode

* supply through 1 Ohm, pins through a 1 kOhm driver
* the run starts from the enabled operating point, that is with VREF settled,
* EN falls at 0.5 us and rises again after {off} low. the record ends 4 us
* after the rise, so that a slow wake-up still gives a figure
Vsupply vdd_src 0 {vdd}
Rsupply vdd_src vdd 1
Ven en_src 0 dc {vdd} pwl(0 {vdd} 0.5u {vdd} 0.502u 0 {0.502u+off} 0 {0.504u+off} {vdd})
Ren en_src en 1k
Vfast fast_src 0 {vdd}
Rfast fast_src fast 1k
.csparam tstop={4.502u+off}

.include benches/code16.inc

* final value, the enabled operating point with EN at its dc level
.control
set wr_vecnames
set wr_singlescale
op
wrdata final.txt v(vref)
let vref_final_mv = v(vref) * 1000
print vref_final_mv
tran 2n $&tstop
wrdata wake.txt v(vref) v(en_src)
.endc

.end
