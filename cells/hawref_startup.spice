* hawref_startup: vbe-referenced start-up on VA, replica stop on VG

.subckt hawref_startup VDD VSS EN VA VB VG TAP WAKE

* detector pull-up
* MR0 is strong in the zero state and weak once VA is up. MR1 adds a share of
* the core current. QS takes X low once its share of Q1's current exceeds the
* pull-up, so the release comes at a set fraction of Q1's current
* MR0 20 um, still strong enough for a 1 us supply ramp at ss and 100 C
XMR0 X VA VDD VDD sg13_lv_pmos w=0.15u l=20u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u
XMR1 X VG VDD VDD sg13_lv_pmos w=0.3u l=7.5u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u

* detector on VA, two units
* two units halve the release fraction, which keeps the release clear of the
* operating point at ff, -20 C and 1.32 V. once the core is up the detector
* saturates and draws a few nA of base current from VA, which the trim takes
* out with the rest of the level
XQSa X VA VSS VSS npn13G2 Nx=1 selft=0
XQSb X VA VSS VSS npn13G2 Nx=1 selft=0

* X high while disabled, so the sink acts at once on EN
XMPX X EN VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u

* WAKEB, low while the start-up acts
* X-side pull-up 20 um long, because a fast edge stalls the 1 ms ramp
XMXP WAKEB X VDD VDD sg13_lv_pmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMXQ WAKEB EN VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMXN WAKEB X xne VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMXE xne EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* WAKE to the amplifier
* pmos 4 um long, because a fast edge on the fold pulls stalls the 1 ms ramp
XMAP WAKE WAKEB VDD VDD sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMAN WAKE WAKEB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* replica of the core current
* four mirror units at quarter length, so its channel charge does not drag P
XMPR PR VG VDD VDD sg13_lv_pmos w=4u l=3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPRS P WAKEB PR VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* stop divider, rhigh over rppd
* the final current is 0.6 V over an rppd resistor, and the stop is a gate
* threshold over this one. rhigh falls with temperature as the threshold
* does, and the share of rppd balances the corners. in this ratio the stop
* lands 0 to 10 % under the final current over the corners, -20 to 100 C and
* 1.08 to 1.32 V
XRPH P pm VSS rhigh w=0.5u l=25.5u
XRPP pm VSS VSS rppd w=0.5u l=127u

* sink gate
* XMC takes Y down as P nears its threshold at the current of RY, so the sink
* fades over the last third of the current. a sharp stop would come late,
* because at full sink VG moves 1 to 3 mV a ns and every ns of lag costs a few
* per cent of current. RY holds Y high in the zero state, where no current
* flows
XMYS yt WAKEB VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XRY yt Y VSS rppd w=0.5u l=400u
XMC Y P VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMYN Y WAKEB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* sink on VG, 13 to 43 uA over the corners
* the sink acts while X and Y are high, and XMS2 sets its current from Y.
* XMS and XMSE are at minimum length, whose threshold is highest, to cut the
* leakage from VG after start and while disabled
XMS VG X sinkx VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMS2 sinkx Y sink VSS sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSE sink EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* VA, VB and TAP emptied while disabled
* after a short power-down VA would keep its charge on the amplifier's 2 pF,
* and the detector would release at once with the amplifier starved. the tree
* switches stop conducting once VB falls, so TAP would keep a few hundred mV
* over the empty VA and the amplifier would start by holding the core off.
* VB goes as well, so that every wake-up starts as the first one does.
* VA's pull at minimum length for the lowest lv leakage while enabled. thick
* oxide on VB, because an lv pull there leaks 0.6 nA at ff and 100 C and
* raises VREF by 0.4 mV. TAP follows VB through a thick-oxide switch, which
* stays off while the supply ramps with EN. the forms tried before it stalled
* the solver at one point or another (design failures)
XMDP enb EN VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMDN enb EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMDA VA enb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMDT TAP enb VB VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMDB VB enb VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* branch boosts while the start-up acts
* VA carries 2 pF of compensation, four times the charge per unit current of
* VREF, so without a boost the amplifier still sees VA far under the tap when
* the current is right. VB gets a boost as well, because the tap's tree
* switches conduct on VB and at ss and 100 C the tap lagged VA
* VA three times its branch current, VB about half of one. the larger VA boost
* wins back the wake-up that 12 um mirror units cost at slow and hot, and a
* stronger one ran ahead of the model's wake-up at tt
* switches 2 um long against leakage into the core at ff and 100 C
XMBA ba VG VDD VDD sg13_lv_pmos w=12u l=3u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMBS VA WAKEB ba VDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBB bb VG VDD VDD sg13_lv_pmos w=2u l=3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBBS VB WAKEB bb VDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* estimated wire loads
Cwire_x X VSS 5f
Cwire_sinkx sinkx VSS 2f

.ends hawref_startup
