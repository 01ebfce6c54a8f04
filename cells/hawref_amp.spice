* hawref_amp: folded-cascode error amplifier, nmos input, output on VG

.subckt hawref_amp VDD VSS EN INP INM VG NBIAS NCAS WAKE

* sizes from the amplifier sizing report, devices as built
* every device sits near IC 0.1 in fast mode and 0.013 in low-power mode
* (input 0.15 and 0.019), so the offset holds when FAST drops the currents.
* a mirrored device repeats its reference's finger, because in weak
* inversion the threshold moves with finger width and length

* input pair, INP on the diode side so VG rises with INP
* 3.5 um long and narrow, so its drains load the folding nodes less
XMIP fl INP tail VSS sg13_lv_nmos w=48u l=3.5u ng=4 as=12.72p ad=9.12p ps=74.12u pd=49.52u
XMIM fr INM tail VSS sg13_lv_nmos w=48u l=3.5u ng=4 as=12.72p ad=9.12p ps=74.12u pd=49.52u

* tail, 17 nbias fingers for 3.5 uA
XMTC tail NCAS tailc VSS sg13_lv_nmos w=82u l=2u ng=8 as=18.66p ad=15.58p ps=106.1u pd=85.04u
XMT tailc NBIAS vsn VSS sg13_lv_nmos w=163.2u l=4u ng=17 as=32.45p ad=32.45p ps=179.6u pd=179.6u

* folding mirror and pmos cascodes
* the mirror is pmos, self-biased through the left cascode, because the lv
* nmos sits near zero threshold at ff and 100 C. the nmos devices only carry
* fixed currents under cascodes held by NCAS
* fold 1.5 um long to keep fl light
XMSL fl fl VDD VDD sg13_lv_pmos w=162u l=1.5u ng=18 as=33.48p ad=30.78p ps=187.4u pd=168.8u
XMSR fr fl VDD VDD sg13_lv_pmos w=162u l=1.5u ng=18 as=33.48p ad=30.78p ps=187.4u pd=168.8u
XMCPL nl nl fl VDD sg13_lv_pmos w=28u l=1u ng=4 as=7.42p ad=5.32p ps=44.12u pd=29.52u
XMCPR VG nl fr VDD sg13_lv_pmos w=28u l=1u ng=4 as=7.42p ad=5.32p ps=44.12u pd=29.52u

* branch sinks, three nbias fingers each for 0.63 uA
XMCNL nl NCAS ml VSS sg13_lv_nmos w=14.4u l=2u ng=2 as=4.896p ad=2.736p ps=30.16u pd=15.16u
XMCNR VG NCAS mr VSS sg13_lv_nmos w=14.4u l=2u ng=2 as=4.896p ad=2.736p ps=30.16u pd=15.16u
XMNL ml NBIAS vsn VSS sg13_lv_nmos w=28.8u l=4u ng=3 as=6.912p ad=6.912p ps=39.84u pd=39.84u
XMNR mr NBIAS vsn VSS sg13_lv_nmos w=28.8u l=4u ng=3 as=6.912p ad=6.912p ps=39.84u pd=39.84u

* compensation
* 3.9 pF on VG for 55 degrees at fast_hot, -20 C, 1.32 V, returned to VDD
* so that the mirrors' VSG holds under supply steps
* 2 pF on INM gives VA about the time constant of the tap, which sees three
* times the source resistance, so the two inputs lag together
XCC VG VDD cap_cmim w=51u l=51u
XCA INM VSS cap_cmim w=36.5u l=36.5u

* power-down cut
* minimum length under every nmos source, because at ff and 100 C an lv nmos
* of 1 um or more leaks a few percent of its specific current at VGS = 0 and
* the shortest one, with the highest threshold, leaks two decades less
XMPD vsn EN VSS VSS sg13_lv_nmos w=2.6u l=0.13u ng=1 as=0.884p ad=0.884p ps=5.88u pd=5.88u

* fold pulls while the start-up acts
* nl and fr are pulled down while WAKE is high, because in low-power mode
* nl and fl take about 3 us to come down from VDD on the sink currents and
* the output can only sink until then. the pulls are sized alike so that the
* output current is unchanged
* weak 10 um pulls, minimum-length switches against leakage
XMWK nl WAKE wk VSS sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMWK2 wk WAKE vsn VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMWR fr WAKE wr VSS sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMWR2 wr WAKE vsn VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* VG to VDD while disabled
XMEN VG EN VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* estimated wire loads
Cwire_fl fl VSS 20f
Cwire_fr fr VSS 15f
Cwire_nl nl VSS 10f
Cwire_tail tail VSS 10f
Cwire_vgamp VG VSS 20f

.ends hawref_amp
