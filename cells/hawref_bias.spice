* hawref_bias: mode-switched bias from mirror legs on VG

.subckt hawref_bias VDD VSS EN FAST VG NBIAS NCAS

* nbias leg, eight units
* each unit runs at the core unit's current density (0.5/8 against 4/8), so
* the bias follows the core current. FAST switches in seven of the eight
XMLNA NBIAS VG VDD VDD sg13_lv_pmos w=0.5u l=12u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMLNB nbiasf VG VDD VDD sg13_lv_pmos w=0.5u l=12u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMLNC nbiasf VG VDD VDD sg13_lv_pmos w=0.5u l=12u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMLND nbiasf VG VDD VDD sg13_lv_pmos w=0.5u l=12u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMLNE nbiasf VG VDD VDD sg13_lv_pmos w=0.5u l=12u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMLNF nbiasf VG VDD VDD sg13_lv_pmos w=0.5u l=12u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMLNG nbiasf VG VDD VDD sg13_lv_pmos w=0.5u l=12u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMLNH nbiasf VG VDD VDD sg13_lv_pmos w=0.5u l=12u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMSN NBIAS FASTB nbiasf VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ncas leg, as the nbias leg
XMLCA NCAS VG VDD VDD sg13_lv_pmos w=0.5u l=12u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMLCB ncasf VG VDD VDD sg13_lv_pmos w=0.5u l=12u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMLCC ncasf VG VDD VDD sg13_lv_pmos w=0.5u l=12u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMLCD ncasf VG VDD VDD sg13_lv_pmos w=0.5u l=12u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMLCE ncasf VG VDD VDD sg13_lv_pmos w=0.5u l=12u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMLCF ncasf VG VDD VDD sg13_lv_pmos w=0.5u l=12u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMLCG ncasf VG VDD VDD sg13_lv_pmos w=0.5u l=12u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMLCH ncasf VG VDD VDD sg13_lv_pmos w=0.5u l=12u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMSC NCAS FASTB ncasf VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* nbias diode, three amplifier fingers
XMNB NBIAS NBIAS VSS VSS sg13_lv_nmos w=28.8u l=4u ng=3 as=6.912p ad=6.912p ps=39.84u pd=39.84u

* ncas diode
* about fifty times the cascodes' current density, so the devices under them
* keep a few UT of drain voltage whatever the threshold
XMNC NCAS NCAS VSS VSS sg13_lv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* bias lines to VSS while disabled
XMOFN NBIAS ENB VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMOFC NCAS ENB VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* pin complement
* nmos at minimum length, whose threshold is highest, against leakage at ff
* and 100 C
XMIE ENB EN VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNIE ENB EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* leg switch drive
* FASTB crosses the legs' turn-off in tens of microseconds, because a step of
* the bias moves the amplifier's folding node by its share of ln 8 with
* charge from one side only, which throws VG off. FASTB is held low while
* disabled, so every wake-up starts on the full bias

* ramp capacitor, about 1 pF
XCF FASTB VSS cap_cmim w=26u l=26u

* rise
* a replica of a leg and its switch, 36 times denser per W/L, pulls FASTB up
* fast until shortly before the legs start to turn off

* replica leg, about one unit, short so that little gate charge reaches VG
XMLR rep VG VDD VDD sg13_lv_pmos w=0.15u l=3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* replica switch, W/L 0.019 against 4 for the switches' seven units
XMSR rep FASTB FASTB VDD sg13_lv_pmos w=0.15u l=8u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* replica current to VSS in fast mode, so the replica leg stays on
XNSR rep FAST VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* weak leg, 4 to 10 nA, which carries FASTB through the turn-off to VDD
XMLW FASTB VG VDD VDD sg13_lv_pmos w=0.15u l=60u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* fall
* a sink 6 to 11 nA above the weak leg sets a constant slope

* reference leg, 20 to 50 nA
XMLD nd VG VDD VDD sg13_lv_pmos w=0.15u l=12u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* reference diode
XNDD nd nd VSS VSS sg13_lv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* sink, a quarter of the diode by W/L, 10 to 21 nA
XNDS dn nd VSS VSS sg13_lv_nmos w=0.3u l=16u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* sink switch, minimum length like the other pin devices
XNDF FASTB FAST dn VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* FASTB low while disabled, minimum length
XNEF FASTB ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* estimated wire loads
Cwire_nbias NBIAS VSS 20f
Cwire_ncas NCAS VSS 15f
Cwire_nbiasf nbiasf VSS 5f
Cwire_ncasf ncasf VSS 5f
Cwire_fastb FASTB VSS 5f

.ends hawref_bias
