.subckt hawref_core VDD VSS VG VA VB VC VREF
XR4a VREF VSS VSS rppd w=1u l=20u
.ends hawref_core
