* hawref_startup: vbe-referenced start-up on VA, sinks VG until Q1 conducts

.subckt hawref_startup VDD VSS EN VA VG

* pull-up on the detector node X. MR0 is strong in the zero state (VA low)
* and weak once VA is up, and must still lift X as fast as a 1 us supply ramp
* at ss and 100 C; MR1 adds a share of the core current. QS on VA carries
* half of Q1's current and takes X low once that exceeds the pull-up, so the
* release comes at a set fraction of Q1's current. with one QS unit, MR0 at
* ff, -20 C and 1.32 V held the release so close to the operating point that
* a small undershoot after wake-up fired the start-up again
XMR0 X VA VDD VDD sg13_lv_pmos w=0.15u l=20u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u
XMR1 X VG VDD VDD sg13_lv_pmos w=0.3u l=5u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u

* detector. it saturates once the core is up and then draws a few nA of
* base current from VA, which the trim takes out with the rest of the level
XQSa X VA VSS VSS npn13G2 Nx=1 selft=0
XQSb X VA VSS VSS npn13G2 Nx=1 selft=0

* sink on VG, 18 to 52 uA over the corners while X is high, so VG's 12 pF
* moves 0.5 V in 0.1 to 0.35 us. a stronger sink overshot VG so far at ff and
* -20 C that the core current doubled before the release. XMSE at minimum
* length, whose threshold is highest, leaks little while EN is low. XMS2 at
* minimum length under XMS cuts the sink's leakage with X low at ff and
* 100 C from 12 nA to 0.4 nA, which in low-power mode had raised VREF by
* 2.8 mV
XMS VG X SINKX VSS sg13_lv_nmos w=0.3u l=1u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMS2 SINKX X SINK VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSE SINK EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* X is held high while disabled, so the sink acts at once when EN rises.
* nothing pulls X down then, so this costs no current
XMPX X EN VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u

* estimated wire loads
Cwire_x X VSS 5f
Cwire_sinkx SINKX VSS 2f

.ends hawref_startup
