* hawref_startup: vbe-referenced start-up on VA, sinks VG until Q1 conducts

.subckt hawref_startup VDD VSS EN VA VG

* pull-up on the detector node X. MR0 is strong in the zero state (VA low)
* and weak once VA is up; MR1 adds a share of the core current. QS on VA
* carries a quarter of Q1's current and takes X low once that exceeds the
* pull-up, so the release comes at a set fraction of Q1's current
XMR0 X VA VDD VDD sg13_lv_pmos w=0.15u l=40u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u
XMR1 X VG VDD VDD sg13_lv_pmos w=0.3u l=5u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u

* detector. it saturates once the core is up and then draws 1 to 3 nA of
* base current from VA, about 0.2 mV at VREF
XQS X VA VSS VSS npn13G2 Nx=1 selft=0

* sink on VG, tens of uA while X is high, so VG's 10 pF moves in about 0.2 us
XMS VG X SINK VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMSE SINK EN VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* X is held high while disabled, so the sink acts at once when EN rises.
* nothing pulls X down then, so this costs no current
XMPX X EN VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u

* estimated wire loads
Cwire_x X VSS 5f

.ends hawref_startup
