* hawref: top level, blocks only

.subckt hawref VDD VSS EN FAST TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF
Xcore VDD VSS VG VA VB VC VL VREF hawref_core
Xtrim VDD VSS VB VL TAP TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 hawref_trim
Xamp VDD VSS EN TAP VA VG NBIAS NCAS WAKE hawref_amp
Xbias VDD VSS EN FAST VG NBIAS NCAS hawref_bias
Xstart VDD VSS EN VA VB VG TAP WAKE hawref_startup
.ends hawref
