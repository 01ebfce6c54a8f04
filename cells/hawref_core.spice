* hawref_core: banba core, output mirror and load resistor

.subckt hawref_core VDD VSS VG VA VB VC VREF

* mirror units of 32 um2 for 0.2 % ratio sigma
* the units run near IC 8 with VSG 0.51 V at 0.625 uA, which leaves 0.35 V of
* drain headroom at slow and cold and no room for a cascode

* branch A, four units for 2.5 uA
XMP1a VA VG VDD VDD sg13_lv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP1b VA VG VDD VDD sg13_lv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP1c VA VG VDD VDD sg13_lv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP1d VA VG VDD VDD sg13_lv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* branch B, equal to branch A
XMP2a VB VG VDD VDD sg13_lv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP2b VB VG VDD VDD sg13_lv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP2c VB VG VDD VDD sg13_lv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP2d VB VG VDD VDD sg13_lv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* output branch, six times branch A
XMP3a VREF VG VDD VDD sg13_lv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP3b VREF VG VDD VDD sg13_lv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP3c VREF VG VDD VDD sg13_lv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP3d VREF VG VDD VDD sg13_lv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP3e VREF VG VDD VDD sg13_lv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP3f VREF VG VDD VDD sg13_lv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP3g VREF VG VDD VDD sg13_lv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP3h VREF VG VDD VDD sg13_lv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP3i VREF VG VDD VDD sg13_lv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP3j VREF VG VDD VDD sg13_lv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP3k VREF VG VDD VDD sg13_lv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP3l VREF VG VDD VDD sg13_lv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP3m VREF VG VDD VDD sg13_lv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP3n VREF VG VDD VDD sg13_lv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP3o VREF VG VDD VDD sg13_lv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP3p VREF VG VDD VDD sg13_lv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP3q VREF VG VDD VDD sg13_lv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP3r VREF VG VDD VDD sg13_lv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP3s VREF VG VDD VDD sg13_lv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP3t VREF VG VDD VDD sg13_lv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP3u VREF VG VDD VDD sg13_lv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP3v VREF VG VDD VDD sg13_lv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP3w VREF VG VDD VDD sg13_lv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP3x VREF VG VDD VDD sg13_lv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Q1, four units to average the IS spread
* self-heating is off on every npn. it warms the junction by under 10 mK at
* 1 uA and stalls the solver near zero current
XQ1a VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1b VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1c VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1d VA VA VSS VSS npn13G2 Nx=1 selft=0

* Q2, 32 units of three emitters
* 1:24 against Q1 gives 82 mV of dVBE, so every offset that is not ptat
* is 0.65 times the share of the ptat current that it was at 1:8
XQ2a VC VC VSS VSS npn13G2 Nx=3 selft=0
XQ2b VC VC VSS VSS npn13G2 Nx=3 selft=0
XQ2c VC VC VSS VSS npn13G2 Nx=3 selft=0
XQ2d VC VC VSS VSS npn13G2 Nx=3 selft=0
XQ2e VC VC VSS VSS npn13G2 Nx=3 selft=0
XQ2f VC VC VSS VSS npn13G2 Nx=3 selft=0
XQ2g VC VC VSS VSS npn13G2 Nx=3 selft=0
XQ2h VC VC VSS VSS npn13G2 Nx=3 selft=0
XQ2i VC VC VSS VSS npn13G2 Nx=3 selft=0
XQ2j VC VC VSS VSS npn13G2 Nx=3 selft=0
XQ2k VC VC VSS VSS npn13G2 Nx=3 selft=0
XQ2l VC VC VSS VSS npn13G2 Nx=3 selft=0
XQ2m VC VC VSS VSS npn13G2 Nx=3 selft=0
XQ2n VC VC VSS VSS npn13G2 Nx=3 selft=0
XQ2o VC VC VSS VSS npn13G2 Nx=3 selft=0
XQ2p VC VC VSS VSS npn13G2 Nx=3 selft=0
XQ2q VC VC VSS VSS npn13G2 Nx=3 selft=0
XQ2r VC VC VSS VSS npn13G2 Nx=3 selft=0
XQ2s VC VC VSS VSS npn13G2 Nx=3 selft=0
XQ2t VC VC VSS VSS npn13G2 Nx=3 selft=0
XQ2u VC VC VSS VSS npn13G2 Nx=3 selft=0
XQ2v VC VC VSS VSS npn13G2 Nx=3 selft=0
XQ2w VC VC VSS VSS npn13G2 Nx=3 selft=0
XQ2x VC VC VSS VSS npn13G2 Nx=3 selft=0
XQ2y VC VC VSS VSS npn13G2 Nx=3 selft=0
XQ2z VC VC VSS VSS npn13G2 Nx=3 selft=0
XQ2aa VC VC VSS VSS npn13G2 Nx=3 selft=0
XQ2ab VC VC VSS VSS npn13G2 Nx=3 selft=0
XQ2ac VC VC VSS VSS npn13G2 Nx=3 selft=0
XQ2ad VC VC VSS VSS npn13G2 Nx=3 selft=0
XQ2ae VC VC VSS VSS npn13G2 Nx=3 selft=0
XQ2af VC VC VSS VSS npn13G2 Nx=3 selft=0

* R2A, 24 units of 17.5 kOhm
* R2/R1 is 7.4 at code 16, which gives zero slope at 27 C with the kit's
* dVBE/dT. the unit length centres the trimmed slope on all three corners
* rather than on tt alone
XR2Aa VA n2a1 VSS rppd w=1u l=67.67u
XR2Ab n2a1 n2a2 VSS rppd w=1u l=67.67u
XR2Ac n2a2 n2a3 VSS rppd w=1u l=67.67u
XR2Ad n2a3 n2a4 VSS rppd w=1u l=67.67u
XR2Ae n2a4 n2a5 VSS rppd w=1u l=67.67u
XR2Af n2a5 n2a6 VSS rppd w=1u l=67.67u
XR2Ag n2a6 n2a7 VSS rppd w=1u l=67.67u
XR2Ah n2a7 n2a8 VSS rppd w=1u l=67.67u
XR2Ai n2a8 n2a9 VSS rppd w=1u l=67.67u
XR2Aj n2a9 n2a10 VSS rppd w=1u l=67.67u
XR2Ak n2a10 n2a11 VSS rppd w=1u l=67.67u
XR2Al n2a11 n2a12 VSS rppd w=1u l=67.67u
XR2Am n2a12 n2a13 VSS rppd w=1u l=67.67u
XR2An n2a13 n2a14 VSS rppd w=1u l=67.67u
XR2Ao n2a14 n2a15 VSS rppd w=1u l=67.67u
XR2Ap n2a15 n2a16 VSS rppd w=1u l=67.67u
XR2Aq n2a16 n2a17 VSS rppd w=1u l=67.67u
XR2Ar n2a17 n2a18 VSS rppd w=1u l=67.67u
XR2As n2a18 n2a19 VSS rppd w=1u l=67.67u
XR2At n2a19 n2a20 VSS rppd w=1u l=67.67u
XR2Au n2a20 n2a21 VSS rppd w=1u l=67.67u
XR2Av n2a21 n2a22 VSS rppd w=1u l=67.67u
XR2Aw n2a22 n2a23 VSS rppd w=1u l=67.67u
XR2Ax n2a23 VSS VSS rppd w=1u l=67.67u

* R2B, equal to R2A
XR2Ba VB n2b1 VSS rppd w=1u l=67.67u
XR2Bb n2b1 n2b2 VSS rppd w=1u l=67.67u
XR2Bc n2b2 n2b3 VSS rppd w=1u l=67.67u
XR2Bd n2b3 n2b4 VSS rppd w=1u l=67.67u
XR2Be n2b4 n2b5 VSS rppd w=1u l=67.67u
XR2Bf n2b5 n2b6 VSS rppd w=1u l=67.67u
XR2Bg n2b6 n2b7 VSS rppd w=1u l=67.67u
XR2Bh n2b7 n2b8 VSS rppd w=1u l=67.67u
XR2Bi n2b8 n2b9 VSS rppd w=1u l=67.67u
XR2Bj n2b9 n2b10 VSS rppd w=1u l=67.67u
XR2Bk n2b10 n2b11 VSS rppd w=1u l=67.67u
XR2Bl n2b11 n2b12 VSS rppd w=1u l=67.67u
XR2Bm n2b12 n2b13 VSS rppd w=1u l=67.67u
XR2Bn n2b13 n2b14 VSS rppd w=1u l=67.67u
XR2Bo n2b14 n2b15 VSS rppd w=1u l=67.67u
XR2Bp n2b15 n2b16 VSS rppd w=1u l=67.67u
XR2Bq n2b16 n2b17 VSS rppd w=1u l=67.67u
XR2Br n2b17 n2b18 VSS rppd w=1u l=67.67u
XR2Bs n2b18 n2b19 VSS rppd w=1u l=67.67u
XR2Bt n2b19 n2b20 VSS rppd w=1u l=67.67u
XR2Bu n2b20 n2b21 VSS rppd w=1u l=67.67u
XR2Bv n2b21 n2b22 VSS rppd w=1u l=67.67u
XR2Bw n2b22 n2b23 VSS rppd w=1u l=67.67u
XR2Bx n2b23 VSS VSS rppd w=1u l=67.67u

* R4, seven units of 5.45 kOhm
* 38.2 kOhm for 600 mV at code 16, a tau of 190 ns with 5 pF
XR4a VREF n4a1 VSS rppd w=1u l=21.72u
XR4b n4a1 n4a2 VSS rppd w=1u l=21.72u
XR4c n4a2 n4a3 VSS rppd w=1u l=21.72u
XR4d n4a3 n4a4 VSS rppd w=1u l=21.72u
XR4e n4a4 n4a5 VSS rppd w=1u l=21.72u
XR4f n4a5 n4a6 VSS rppd w=1u l=21.72u
XR4g n4a6 VSS VSS rppd w=1u l=21.72u

.ends hawref_core
