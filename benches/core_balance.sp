hawref_core alone at the balance VA = tap, code 16

* supply through 1 Ohm
Vsupply vdd_src 0 {vdd}
Rsupply vdd_src vdd 1

* gate drive below the supply, so that one sweep serves every corner
Vgate vg_src vdd dc -0.5
Rgate vg_src vg 1k

* core and its 5 pF load
Xcore vdd 0 vg va vb vc vl vref hawref_core
Cload vref 0 5p

* trim ladder at code 16, pins through their driver resistance
Vtrim4 t4_src 0 {vdd}
Vtrim3 t3_src 0 0
Vtrim2 t2_src 0 0
Vtrim1 t1_src 0 0
Vtrim0 t0_src 0 0
Rtrim4 t4_src t4 1k
Rtrim3 t3_src t3 1k
Rtrim2 t2_src t2 1k
Rtrim1 t1_src t1 1k
Rtrim0 t0_src t0 1k
Xtrim vdd 0 vb vl tap t4 t3 t2 t1 t0 hawref_trim

.include cells/hawref_trim.spice

.control
dc vgate -0.75 -0.3 1m
meas dc vref_balanced find v(vref) when v(va)=v(tap)
let vref_mv = vref_balanced * 1000
print vref_mv
.endc

.end
