hawref start-up under a 1 us supply ramp, EN high, both modes

.param fastv={vdd}
* supply through 1 Ohm, pins through a 1 kOhm driver
Vsupply vdd_src 0 dc {vdd} pwl(0 0 0.1u 0 1.1u {vdd})
Rsupply vdd_src vdd 1
Ven en_src 0 dc {vdd} pwl(0 0 0.1u 0 1.1u {vdd})
Ren en_src en 1k
Vfast fast_src 0 dc {fastv} pwl(0 0 0.1u 0 1.1u {fastv})
Rfast fast_src fast 1k

.include benches/code16.inc

* each error and peak is taken against the enabled operating point at full
* supply. a peak is the rise above it, zero for a start-up from below
.control
op
let final = v(vref)
tran 5n 3.2u
meas tran vref_end find v(vref) at=3.1u
let err_fast_pct = abs(vref_end / op1.final - 1) * 100
print err_fast_pct
meas tran vref_peak max v(vref)
let rise_mv = (vref_peak - op1.final) * 1000
let peak_fast_mv = (rise_mv + abs(rise_mv)) / 2
print peak_fast_mv

alterparam fastv=0
reset
op
let final = v(vref)
tran 20n 26.2u
meas tran vref_end find v(vref) at=26.1u
let err_lp_pct = abs(vref_end / op2.final - 1) * 100
print err_lp_pct
meas tran vref_peak max v(vref)
let rise_mv = (vref_peak - op2.final) * 1000
let peak_lp_mv = (rise_mv + abs(rise_mv)) / 2
print peak_lp_mv
.endc

.end
