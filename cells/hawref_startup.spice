* hawref_startup: vbe-referenced start-up on VA, replica stop on VG

.subckt hawref_startup VDD VSS EN VA VB VG WAKE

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

* X is held high while disabled, so the sink acts at once when EN rises.
* nothing pulls X down then, so this costs no current
XMPX X EN VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u

* WAKEB low while the start-up acts, high after the release and while
* disabled. the X-side pull-up is 20 um long so that WAKEB rises over tens of
* ns at the release: with fast edges here and on WAKE the 1 ms supply ramp
* stopped on a timestep too small at 8 of 27 points
XMXP WAKEB X VDD VDD sg13_lv_pmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMXQ WAKEB EN VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMXN WAKEB X xne VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMXE xne EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* WAKE to the amplifier. the pmos is 4 um long to slow the edge that turns
* the fold pulls on. with a minimum pmos the 1 ms supply ramp stopped on a
* timestep too small at 5 of 27 points
XMAP WAKE WAKEB VDD VDD sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMAN WAKE WAKEB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* replica of the core current, four mirror units at a quarter of their
* length, so that its channel charge does not drag P while VG slews
XMPR PR VG VDD VDD sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPRS P WAKEB PR VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* the replica current into rhigh and rppd in series. the final current is
* 0.6 V over an rppd resistor, and the stop is a gate threshold over this
* one. rhigh falls with temperature as the threshold does, and the share of
* rppd balances the corners; in this ratio the stop lands 0 to 10 % under
* the final current over the corners, -20 to 100 C and 1.08 to 1.32 V
XRPH P pm VSS rhigh w=0.5u l=25.5u
XRPP pm VSS VSS rppd w=0.5u l=127u

* sink gate. XMC takes Y down as P nears its threshold at the current of RY,
* so the sink fades over the last third of the current instead of stopping
* late: at full sink VG moves 1 to 3 mV a ns, and every ns of comparator lag
* would cost a few per cent of current. RY holds Y high in the zero state,
* where no current flows
XMYS yt WAKEB VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XRY yt Y VSS rppd w=0.5u l=400u
XMC Y P VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMYN Y WAKEB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* sink on VG, 13 to 43 uA over the corners while X and Y are high. XMS2 sets
* the current from Y. XMS and XMSE at minimum length, whose threshold is
* highest, cut the sink's leakage after start and while disabled: a sink
* leaking 12 nA from VG at ff and 100 C had raised VREF in low-power mode by
* 2.8 mV
XMS VG X sinkx VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMS2 sinkx Y sink VSS sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSE sink EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* branch boosts while the start-up acts. VA carries 2 pF of compensation on
* the amplifier's input, four times the charge per unit current of VREF, so
* without a boost the amplifier still sees VA far under the tap when the
* current is right. VA gets twice its branch current, VB about half of one,
* because the tap's tree switches conduct on VB and at ss and 100 C the tap
* lagged VA. switches 2 um long for low leakage into the core at ff and 100 C
XMBA ba VG VDD VDD sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMBS VA WAKEB ba VDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBB bb VG VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBBS VB WAKEB bb VDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* estimated wire loads
Cwire_x X VSS 5f
Cwire_sinkx sinkx VSS 2f

.ends hawref_startup
