Tian probe on a known loop, for the loop-gain tests

* T(s) = gm (Ro || RL) / ((1 + s (Ro || RL)(Co + CL)) (1 + s Rx Cx)),
* gm = 1 mS, Ro = 2 MOhm, RL = 1 MOhm, Co + CL = 11 pF, Rx Cx = 10 ns
Eread sense_in 0 vg 0 1
Rx sense_in sense 1k
Cx sense 0 10p
Gamp amp_out 0 sense 0 1m
Ro amp_out 0 2Meg
Co amp_out 0 1p
RL vg 0 1Meg
CL vg 0 10p

vlg vg amp_out dc 0 ac 0
ilg 0 amp_out dc 0 ac 0

.control
set wr_vecnames
set wr_singlescale
alter vlg ac = 1
ac dec 10 1k 1g
wrdata measure_lg_v_ngspice.txt v(amp_out) v(vg) i(vlg)
alter vlg ac = 0
alter ilg ac = 1
ac dec 10 1k 1g
wrdata measure_lg_i_ngspice.txt v(amp_out) v(vg) i(vlg)
.endc

.end
