hawref loop gain at VG, Tian probe, trim codes 0, 16 and 31 in both modes

* supply through 1 Ohm, pins through a 1 kOhm driver
Vsupply vdd_src 0 {vdd}
Rsupply vdd_src vdd 1
Ven en_src 0 {vdd}
Ren en_src en 1k
Vfast fast_src 0 {vdd}
Rfast fast_src fast 1k

* trim pins, set for each code below
Vtrim4 t4_src 0 0
Vtrim3 t3_src 0 0
Vtrim2 t2_src 0 0
Vtrim1 t1_src 0 0
Vtrim0 t0_src 0 0
Rtrim4 t4_src t4 1k
Rtrim3 t3_src t3 1k
Rtrim2 t2_src t2 1k
Rtrim1 t1_src t1 1k
Rtrim0 t0_src t0 1k

* blocks of the top level with the amplifier output on amp_out, 5 pF load
Xcore vdd 0 vg va vb vc vl vref hawref_core
Xtrim vdd 0 vb vl tap t4 t3 t2 t1 t0 hawref_trim
Xamp vdd 0 en tap va amp_out nbias ncas wake hawref_amp
Xbias vdd 0 en fast vg nbias ncas hawref_bias
Xstart vdd 0 en va vb vg tap wake hawref_startup
Cload vref 0 5p

* break at vg. both probe sources carry zero dc, so the operating point is
* that of the closed loop
vlg vg amp_out dc 0 ac 0
ilg 0 amp_out dc 0 ac 0

* enabled state
* the nodeset names the start-up and amplifier nodes as well, because with
* the core nodes alone the operating point failed at slow_cold
.nodeset v(vg)={vdd-0.51} v(amp_out)={vdd-0.51} v(va)=0.63 v(vb)=0.64 v(tap)=0.63 v(vc)=0.55
+ v(vref)=0.6 v(xstart.x)=0.01 v(nbias)=0.15 v(ncas)=0.4 v(xamp.fl)={vdd-0.31}
+ v(xamp.fr)={vdd-0.31} v(xamp.nl)={vdd-0.67} v(xamp.tail)=0.43 v(xstart.enb)=0

.control
set wr_vecnames
set wr_singlescale
let high = @vsupply[dc]

foreach fast 1 0
  if $fast
    set mode = fast
  else
    set mode = lp
  end
  alter vfast dc = high * $fast
  foreach code 0 16 31
    let code = $code
    alter vtrim4 dc = high * floor(code / 16)
    alter vtrim3 dc = high * (floor(code / 8) - 2 * floor(code / 16))
    alter vtrim2 dc = high * (floor(code / 4) - 2 * floor(code / 8))
    alter vtrim1 dc = high * (floor(code / 2) - 2 * floor(code / 4))
    alter vtrim0 dc = high * (code - 2 * floor(code / 2))

    alter vlg ac = 1
    alter ilg ac = 0
    ac dec 20 0.1 1g
    wrdata lg_v_{$mode}_code{$code}.txt v(amp_out) v(vg) i(vlg)

    alter vlg ac = 0
    alter ilg ac = 1
    ac dec 20 0.1 1g
    wrdata lg_i_{$mode}_code{$code}.txt v(amp_out) v(vg) i(vlg)
  end
end
.endc

.end
