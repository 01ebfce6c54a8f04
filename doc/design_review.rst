Design review
=============

The plan was reviewed before design work by reviewers who had no part in it
and who read only the specification, the locked rows and the plan. Their
findings R1 to R9 were worked by hand from the kit's model cards. The changes
made during the first circuit (the trim tap-select tree and the amplifier's
folding mirror) were reviewed again in the same way, and the cases of the
second review of the plan are listed as C1 and C2. Each row gives the failing
case, its severity, the fix or the reason for none, and the test or run that
covers it with its result so far. Every result below is from the schematic
(estimated wire loads, no layout), from ``signoff sim`` runs of the project's
benches at the named corners or from the last CI run, as the row says, up to
row D4. Rows W1 to W8 come from the review of the first circuit as built, and
their runs have the core as its extracted layout unless a row says otherwise.
The start-up, amplifier and bias changes that followed were reviewed once
more against the requirements and the changed plan alone, and the findings
of that review are listed as V rows. The third change to the start-up's stop
that the crossings asked for (an npn stop with a mirrored sink, in the
crossings record) was reviewed in the same way, with the block netlists and
a description of its operation. That change was not built, and the findings
of its review are listed as S rows. The trimmed-slope budget below and the
rows K1 and L1 to L4 come from the review of the design as built after those
changes. The 1:24 core that K1 led to was reviewed against the requirements,
the changed plan and the start-up's present operation, and the findings of
that review are listed as M rows. The start-up change that followed (VA
emptied while disabled, a larger VA boost) was reviewed in the same way, and
its findings are listed as M-S rows.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - R1
     - A start-up released at a fixed VA below 0.51 V leaves Q1 at about
       20 pA at slow_cold, -20 C, 1.08 V, so a part with an adverse
       amplifier offset can sit with VREF near 0.27 V.
     - serious
     - The detector is two npn13G2 units with their base on VA, drawing
       against a pull-up that is strong in the zero state (gate on VA) and a
       share of the core current (gate on VG). It releases once Q1 carries a
       fraction of its current set by the ratio of the pull-up to the two
       units. The fraction itself was not simulated.
     - startup_fast_1us_mismatch and startup_lp_1us_mismatch at slow_cold
       (10 samples): worst 0.022 % and 0.0001 % against 0.5 %. wake_fast at
       slow_cold, -20 C, 1.08 V: 1.32 us.
   * - R2
     - A wake-up or start-up error taken against the end of the same
       transient passes a core stuck below its operating point.
     - serious
     - Every error is taken against the enabled operating point of the same
       netlist, solved from a nodeset at the intended state. The settling
       measurement prints no figure when the record ends outside the band.
     - The planted fault that cuts the start-up's sink from VG is a fault on
       startup_fast_1us, which it fails with 100 % at every point. On
       wake_fast the same fault leaves the record outside the band, so the
       bench prints no value (27 of 27 runs in the first CI run), which the
       sign-off counts as an error and not as a caught fault, so it is not
       listed there. The settling measurement's tests include a stuck core.
   * - R3
     - Phase margin of 40 to 45 degrees with a 2 MHz crossover, because the
       amplifier's input sees 58 to 72 kOhm at VB.
     - serious
     - The loop-gain bench showed the input gate on the tap and on VA as the
       main lag (20 degrees at typical). The crossover was lowered to about
       0.86 MHz at typical with 3 pF of MIM on VG, 2 pF of MIM on VA matches
       the VA time constant to the tap's, and the folding node was kept
       light.
     - stability at tt, slow_cold and fast_hot over -20 to 100 C and 1.08 to
       1.32 V, codes 0, 16 and 31 (CI run): fast mode 53.0 to 63.5 degrees,
       low-power mode 77.4 to 80.4 degrees, against 50.
   * - R4
     - Loads in strong inversion shift the input offset by 0.25 mV sigma
       when FAST drops the current, so vref_lp fails.
     - serious
     - Every amplifier device sits near one inversion coefficient in weak
       inversion in both modes, and FAST scales every current by 8.
     - trim at all three corners, 1.08 to 1.32 V, 10 samples each: VREF in
       low-power mode minus fast mode -1.44 to -0.45 mV; vref_lp 597.5 to
       600.9 mV against 596 to 604 mV.
   * - R5
     - One Q1 unit gives 13.7 mV untrimmed sigma and steps up to 5.8 mV.
     - serious
     - Q1 is four instances and Q2 thirty-two. The ladder is a fixed string
       with equal 3.0 mV steps at typical (C1 below), so the largest step
       equals the mean.
     - trim bench, 90 runs: untrimmed VREF 587.7 to 610.6 mV, trimmed code
       13 to 20; the project rows trim_reach_low and trim_reach_high (C2).
   * - R6
     - The tempco table left out the core mirror, the quantisation residual
       and the switch on-resistance.
     - serious
     - Four units each for MP1 and MP2 and 24 for MP3. The switches no longer
       carry current (C1), so their on-resistance is out of the tempco.
     - tempco_fast and tempco_lp, ten samples at each corner: at most
       52.6 ppm/C (fast_hot, 1.08 V, sample 10) against 60. Before R2 was
       lengthened by 0.3 % the worst was 61.8 ppm/C (slow_cold, 1.08 V).
   * - R7
     - R2/R1 taken as 9 from a textbook dVBE/dT leaves 169 ppm/C.
     - serious
     - R2 and R4 were fitted on the netlist with every resistor rppd (R2
       416 kOhm, R4 39.6 kOhm, R1 56.2 kOhm at code 16). See the design
       failures, first entry.
     - op at code 16: 599.2 mV at tt, 27 C, 1.2 V; 595.9 to 602.5 mV over
       all corners and points. The trim bench's mean slope at 1.2 V, which
       led to the 0.3 % change of R2, is in the design failures.
   * - R8
     - The fast-mode current total was mis-added.
     - minor
     - Corrected in the plan.
     - supply at tt (CI run): 27.8 uA fast, 21.3 uA low power.
   * - R9
     - The 30-minute aim holds only if a run averages under 50 CPU seconds.
     - minor
     - The trim search uses operating points and 5 C temperature steps.
     - The whole CI run took 6.3 minutes on 8 cores from a fresh clone,
       330 s of it for the specification's rows.
   * - C1
     - Series PMOS trim switches in R1 cannot meet both the tempco budget and
       1 pF on the ladder.
     - serious
     - Fixed by the tap-select tree: branch B's current enters at the top of
       a fixed ladder, and a binary tree of small switches connects the
       chosen tap to the amplifier's INP. The switches carry no DC current.
     - stability at codes 0, 16 and 31 (above); the trim bench.
   * - C2
     - Steps under 2.8 mV cannot cover three sigma plus the corners, and no
       row checks it.
     - serious
     - The steps are 3.0 mV, equal over the range (trim quantisation 1.5 mV).
       Two project rows require VREF at code 2 to be at most 600 mV and at
       code 29 at least 600 mV at three sigma of ten samples at each corner.
     - trim_reach_low and trim_reach_high, ten samples at each corner: code
       2 at most 575.6 mV and code 29 at least 616.8 mV at three sigma.
   * - T1
     - (review of the tree) The tree's series resistance in front of the
       input gate adds 13 to 23 degrees of loop lag, with an ideal
       single-pole amplifier.
     - high
     - Measured on transistors: moving INP from the tap to VB changed the
       phase margin by only 2 degrees at typical. The lag came from the
       input gate on the tap and VA, fixed as in R3.
     - stability (above).
   * - T2
     - (review of the tree) The contact heads of the 31 short segments give
       a code-dependent resistor tempco, +4.5 to -8.1 ppm/C from code 16.
     - medium
     - Kept open. The 8 ppm/C budget line for a code-dependent term stays in
       force. Wider segments would cut it.
     - tempco rows at the trimmed code of each sample; not yet run at codes
       0 and 31 by hand.
   * - T3
     - (review of the tree) The ladder above the tap lowers MP2's drain
       voltage by up to 26 mV at code 31, a code-dependent mirror error of
       0.1 % at slow_cold.
     - low
     - Counted in the 0.25 % mirror line, no change.
     - tempco rows (as T2).
   * - A1
     - (amplifier, found in simulation) With the plan's nmos mirror at the
       bottom of the folded cascode, the mirror sat in deep triode at
       ff and 100 C in low-power mode, where the lv nmos is near zero
       threshold, and VREF rose by 40 to 70 mV.
     - serious
     - The difference is turned into one output by a pmos mirror at the
       folding nodes. The nmos devices only carry fixed currents under
       cascodes held by a dense NCAS diode. See the design failures.
     - op at fast_hot over temperature and supply: 597.6 to 603.7 mV in both
       modes.
   * - D1
     - (review of the amplifier) The left branch stacks two pmos diodes, so
       nl sits two VSG below VDD. At slow_cold, -20 C, 1.08 V in fast mode
       the reviewer's own bench, with assumed cascode sizes, left the left
       sink without headroom and an offset of 0.9 to 6.8 mV.
     - medium
     - Not changed yet. On the project's netlist at that point (op bench)
       nl is 0.251 V, the left nmos cascode sits at 60 mV in triode and the
       sinks at 0.191 and 0.200 V, which puts about 0.07 mV at the input by
       hand. A low-voltage pmos cascode mirror on a PCAS line would give nl
       one VSG more.
     - vref_fast, vref_lp and tempco rows at slow_cold, 1.08 V, ten samples:
       met (598.5 to 601.7 mV, at most 43.4 ppm/C). The supply-dependent
       slope in the design failures may hold part of this effect.
   * - D2
     - (review of the amplifier) The amplifier sinks only the branch current
       from VG (0.63 uA at tt in fast mode) against 3.5 uA that it can
       source, so after the start-up releases VG falls the last 40 to 70 mV
       slowly.
     - medium
     - Not changed. The wake-up is met because the start-up carries VG past
       its final value, which no rule of the plan sizes.
     - wake_fast at all corners: at most 1.85 us (slow_cold, 100 C, 1.08 V)
       against 2 us, the smallest margin of any row.
   * - D3
     - (review of the amplifier) At ff and 100 C the NBIAS diode sits at
       about 10 mV in low-power mode, so the amplifier draws more than an
       eighth of its fast-mode current there.
     - low
     - Not changed. idd_lp is judged at typical.
     - supply at fast_hot: 25.2 uA in low-power mode (not a row there).
   * - D4
     - (review of the amplifier) The random offset estimate, 0.535 mV, is
       over the plan's 0.5 mV.
     - low
     - Known. The sizing report gives 0.54 mV for the devices as built and
       explains why no set of lengths met 0.5 mV together with the input
       capacitance and pole limits.
     - tempco and vref_lp rows over ten samples at each corner: met.
   * - W1
     - Wake-up overshoot. VREF peaked at 1.15 V, 547 mV above its final
       value, 0.35 us after EN (wake_fast, tt, 1.2 V, 27 C). The start-up
       sink drove VG far past its operating point before the detector on VA
       released, because VA needs four times the charge per unit of current
       that VREF needs.
     - serious
     - The sink now stops near the operating VG by itself: a replica of the
       core current into an rhigh and rppd divider reaches an nmos threshold
       at 0 to 10 % under the final current, and the sink fades over the
       last third. While the start-up acts, extra legs charge VA and VB and
       the amplifier's folding nodes are pulled down. The attempts that
       failed are in the design failures. Project rows hold the peak above
       the final value to 30 mV on wake_fast, wake_lp, startup_1us and
       startup_1ms.
     - wake_fast_peak, wake_lp_peak, startup_fast_1us_peak and
       startup_lp_1us_peak at every corner and point: met (at most 1 mV in
       the scratch runs of the change, schematic core). The 1 ms supply ramp
       still rises 48 to 237 mV above the final value at cold and 27 C while
       the supply is below 0.9 V, where the core mirror has no headroom and
       MP3 still has. Two more attempts (resistance in series with MP3) left
       at least 60 mV, so startup_fast_1ms_peak and startup_lp_1ms_peak
       stay pending with their best figures.
   * - W2
     - A change of FAST with EN high moved VREF by 30 to 39 mV and took up to
       1.2 us (to fast) and 4.5 us (to low power) back into 0.5 %.
     - serious
     - The leg switches of the bias generator now cross their turn-off in
       tens of microseconds (1 pF on their gate, a replica pull-up, a weak
       leg and a slightly stronger sink), so the amplifier's nodes move
       quasi-statically.
     - mode_change at every corner and point: at most 1.71 mV to low power
       and 1.46 mV to fast, never out of the 0.5 % band (rows mode_dist_lp,
       mode_dist_fast, mode_back_fast, mode_back_lp).
   * - W3
     - The trimmed tempco is not robust to mismatch. Forty samples of the
       trim bench at fast_hot, 27 C, 1.08 V with the extracted core gave
       4.4 to 69.9 ppm/C, mean 32.3, sigma 20.5, mean plus three sigma
       93.6 ppm/C; the fitted slope had a mean of -17.9 uV/K and a sigma of
       14.1 uV/K.
     - serious
     - Sensitivities at tt, 1.2 V (trim bench, nominal, no mismatch): 1 mV of
       amplifier offset moves the trimmed slope by about 20 uV/K, 1 % of
       MP2/MP1 by 29 uV/K and 1 % of MP3/MP1 by -20 uV/K, which with the
       kit's mismatch gives about 8, 6 and 3 uV/K sigma, plus 3 uV/K of
       trim quantisation. The systematic part was centred over the corners
       by making R2 0.4 % longer (nominal trimmed slopes -8.1 to +9.9 uV/K
       over tt, slow_cold and fast_hot at 1.08 to 1.32 V). The random part
       needs about four times the amplifier's gate area, which conflicts
       with the phase margin and the wake-up, and is still open.
     - Forty samples after the change (fast_hot, 27 C, 1.08 V, core
       extracted): 2.0 to 66.9 ppm/C, mean 25.9, sigma 15.8, mean plus
       three sigma 73.4 ppm/C, 21 of 40 within 30 ppm/C; slope mean
       -8.4 uV/K, sigma 16.2 uV/K. The target of mean plus three sigma
       under 60 ppm/C is not reached. With the lock's ten samples sample 7
       misses at 1.32 V (66.4 and 67.3 ppm/C at tt); three recorded
       attempts, rows pending.
   * - W4
     - Margins thin before extraction: wake_fast 1.85 us, phase margin
       53.0 degrees.
     - medium
     - Compensation capacitor 3.9 pF instead of 3 pF, and the new start-up.
     - stability at every corner and point (scratch runs of the change,
       schematic core): at least 55.8 degrees in fast mode (fast_hot,
       -20 C, 1.32 V); wake_fast at most 1.69 us (slow_cold, 100 C, 1.08 V).
   * - W5
     - Supply dependence: -4.0 mV/V at tt, -20 C, and about 10 uV/K of
       trimmed slope between 1.08 and 1.32 V.
     - medium
     - Cause shown, not mended. The amplifier's input offset moves by only
       17 uV over the supply range. Holding the output mirror's drain at VA
       in a scratch copy cut the dependence at -20 C to -1.0 mV/V, so most
       of it is MP1 at 0.38 V of source-drain voltage at cold against MP3 at
       VREF. Cascodes do not fit in 1.08 V, and a longer mirror doubles the
       gate capacitance on VG.
     - op prints line_reg_mv_per_v at every corner and temperature (row
       line_regulation, reported). With the same ideal source the trimmed
       slope at tt moved by 1.4 uV/K from 1.08 to 1.32 V instead of
       10 uV/K (scratch temperature sweeps, code 16, schematic).
   * - W6
     - The pending list lacked the own rule measurement and the crossings.
     - low
     - The rule measurement is built (rules bench, rows at zero on the drawn
       core). The crossings run was listed until it was made.
     - signoff/pending; hawref_core configuration.
   * - W7
     - The amplifier is not the sizing tool's own search result.
     - medium
     - The tool now holds an estimate of the phase margin at the loop's worst
       point that counts the input gate's lag on the tap and on VA. Its new
       choice meets the margin but triples the wake-up peak, raises the
       offset estimate and leaves two power-down operating points unsolved
       on the extracted core, so the devices as built stay.
     - sizing report, phase margin section: estimate 54.6 degrees for the
       devices as built against 55.27 degrees in the stability bench
       (fast_hot, -20 C, 1.32 V); the choice's bench runs are tabulated
       there.
   * - W8
     - Comments in cells and benches tell long stories of how sizes were
       found.
     - low
     - Rewritten: a short reason above each device or group, labels, and
       hazards in a sentence or two. The stories not told elsewhere moved to
       the design failures.
     - A script compared every touched file with its committed version after
       stripping comments: no other line changed. op and wake_fast at tt,
       27 C, 1.2 V printed the same figures before and after.
   * - L0
     - (layout) The core drawn by ``layout/hawref_core.py``: npn array 8 x 8
       with Q1 at the corners of the middle 4 x 4 and a dummy ring, R2A and
       R2B interdigitated with R4 beside them, the 32 mirror units in two
       rows with MP1 and MP2 cross-coupled in the middle.
     - n/a
     - A planted slip (one Q2 unit's collector on VA) is a fault on LVS.
     - hawref_core configuration: DRC zero, LVS match, core_vref_balanced
       597.0 to 602.3 mV, rule rows at zero, fault caught.

   * - V1
     - (review of the changed plan) The extra legs into VA make the detector
       see Q1 at several times its branch share, so it could release at a
       tenth of the final current, after which VA and VB fall, the detector
       fires again and WAKEB chatters. Worked by hand with a mirror unit
       taken as W 1 um, a quarter of the real one, so the reviewer's boost
       ratio was 9 where the circuit has 3.
     - serious as stated
     - No change. The transient runs of the change show no such release:
       wake_fast meets 2 us with no overshoot at every corner and point.
     - WAKEB over 30 us after EN at tt, slow_cold and fast_hot, -20 and
       100 C, 1.08 and 1.32 V, both modes (24 scratch runs, schematic):
       one fall at EN and one rise at the release, 0.39 to 0.74 us later,
       in every run.
   * - V2
     - (review of the changed plan) The boosts feed VA and VB in unequal
       multiples of their branch current, so above about half the current
       the amplifier pulls VG up against the sink.
     - serious as stated
     - No change yet. The runs of the change give wake-up times of 1.2 to
       1.7 us, so the conflict, if present, does not cost the limit.
     - wake_fast rows (last CI run).
   * - V3
     - (review of the changed plan) With the sink at its weakest corner
       (13 uA) VG slews for 0.7 to 0.8 us and the wake-up would take 2.2 us.
     - serious as stated
     - The runs disagree: the worst wake_fast is 1.69 us (slow_cold, 100 C,
       1.08 V, scratch runs of the change), because the boosts and the
       fading sink shorten the settling that the estimate adds on top.
     - wake_fast at every corner and point (last CI run).
   * - V4
     - (review of the changed plan) The WAKE pulls on nl and fr are neither
       equal (1.1 to 2.4 uA against 1.5 to 3.7 uA) nor small against the
       low-power amplifier, so they sink net current from VG while WAKE is
       high.
     - low
     - Kept, because the net sink acts in the start-up's direction while it
       runs and stops with WAKE. Mirroring them from NBIAS is the fix if a
       run shows harm.
     - wake_lp rows (last CI run).
   * - V5
     - (review of the changed plan) A low-power wake-up starts on the full
       bias, and the weak leg needs 75 to 100 us to cut the seven legs at
       the slow corner, so a low-power current read earlier sees the fast
       bias.
     - low
     - Known and documented. The supply bench reads the low-power current
       30 to 40 us after FAST falls, and at tt the change takes about 35 us,
       so its 21.5 uA may still hold part of the fast bias, against 25 uA.
       The trim bench takes its levels from operating points.
     - supply at tt (last CI run).
   * - S1
     - (review of the stop change) A re-enable 20 to 60 ns after EN falls
       wakes in 2.1 to 3.8 us at slow_cold and at ff MOS with wcs passives,
       1.08 V, because VA keeps its charge on the amplifier's input
       capacitor and the detector releases at once. The committed start-up
       has the same fault (2.57 us after 60 ns off, slow_cold, 100 C,
       1.08 V).
     - serious
     - An nmos of 0.15 by 0.13 um from VA to VSS, driven by an inverter on
       EN, empties VA while EN is low, so the start-up acts after any
       power-down of 20 ns or more. The operating points that an earlier
       trial left unsolved were on the floating resistor bodies of the
       extraction, which the sign-off's 1 TOhm shunt now settles (design
       failures, slow operating points of the extracted resistor array).
       Reviewed as M-S rows.
     - wake_fast_reenable and wake_fast_reenable_peak, 20 ns to 10 us
       off, every corner, core extracted: 1.912 us and 22.8 mV at most
       (last CI run).
   * - S2
     - (review of the stop change) VREF peaks 17.7 mV above final at ss MOS
       with bcs passives, -20 C, 1.32 V on the schematic core, and 26 mV on
       a re-enable after 60 ns, against the 13.4 mV that the change claimed.
     - margin
     - Not built, so no change. The crossings record lists it.
     - none, the change is not in the design.
   * - S3
     - (review of the stop change) After start the two detector npn devices
       saturate and draw 1.4 nA from VA at 27 C and 2.75 nA at 100 C (ff,
       bcs, 1.32 V), which moves VREF by -0.34 and -0.65 mV. After trim the
       remaining -0.31 mV adds about 4 ppm/C to the box tempco, a term the
       budget does not list. The committed start-up has the same detector.
     - margin
     - Not changed yet. Cutting the detector's collector current after the
       release, or an equal dummy load on VB, is the fix. The term belongs
       to the tempco rows that stay pending.
     - tempco_fast and tempco_lp (pending).
   * - S4
     - (review of the stop change) Under the 1 ms ramp at slow_cold, -20 C
       the amplifier holds VG near VSS from 0.72 to 0.86 V of supply, and
       VREF follows the supply to 837 mV.
     - margin
     - Known. It is the cause of the 1 ms ramp peak rows, which stay
       pending after three recorded attempts.
     - startup_fast_1ms_peak and startup_lp_1ms_peak (pending).
   * - K1
     - (review of the design as built) The tempco rows miss in one sample of
       ten (66.6 ppm/C fast, 67.3 ppm/C low power, sample 7 at 1.32 V, core
       extracted), and forty samples at fast_hot, 1.08 V gave mean plus
       three sigma 73.4 ppm/C. One trim at 27 C removes PTAT errors only.
       Every other error is trimmed out by moving the PTAT current and comes
       back as slope: -18.3 uV/K per mV of amplifier offset and -49.7 uV/K
       per mV on MP2's gates at 1:8.
     - serious
     - Q2 as 32 units of three emitters, 1:24 against Q1, mirror units of 4
       by 12 um, the ladder solved again for 2.0 mV steps, and the bias and
       start-up devices on VG lengthened with the mirror unit. The
       specification describes a 1:8 pair, so the 1:24 ratio is a deviation
       from its description (no limit changes). The budget below comes to
       10.4 uV/K sigma, short of the 10 uV/K aimed at, and the systematic
       slope spreads over 10.5 uV/K with the supply (trimmed-slope budget).
     - tempco_fast and tempco_lp (locked), trim bench, 90 runs, core
       extracted, last CI run: 51.3 ppm/C fast and 52.2 ppm/C low power at
       worst, both in sample 10 at 1.32 V. ``make tempco-record`` for forty
       samples at fast_hot, 1.08 V and slow_cold, 1.32 V (datasheet,
       trimming), ``make tempco-budget`` for the slopes.
   * - L1
     - (review of the layout as drawn) The joints of R2A are two-cut Via1
       with a Metal2 strap, those of R2B a single Via1 and Via2 up to
       Metal3: 20.2 against 47.5 Ohm a joint by an RC extraction, 0.15 %
       over 23 joints, about 8 ppm/K once trimmed back. The
       capacitance-only extraction of the sign-off cannot see it.
     - margin
     - R2A, R2B, R4 and R1's fixed part are drawn from one rppd unit
       (1 by 16.83 um) in one array of three rows, R2A and R2B in ABBA order
       with every chain's centroid on the centre unit and dummies at the row
       ends. Every joint of every chain is a Metal1 stub, two Via1 cuts at
       each end and a Metal2 strap. The layout script stops if a chain's
       joints differ in cuts or metals or if the straps of R2A and R2B
       differ by more than 1 % in length (745.0 against 746.2 um).
     - ``make layout`` (the script's own checks, which stopped on a copy
       with either kind of break); LVS of the hawref_core configuration.
       No RC extraction of the new array was run.
   * - L2
     - (review of the layout as drawn) R4 and R1 share no unit or array
       with R2. Contacts are 0.40 % of R2, 1.24 % of R4 and 2.37 % of R1 at
       code 16, at -950 ppm/K against +170 ppm/K for the body, so R4/R1
       drifts +12.7 ppm/K and R4/R2 -9.4 ppm/K.
     - margin
     - R2A, R2B and R4 now carry the same contact share, 1.60 %, so R4/R2
       no longer drifts with it. R1 carries 2.65 % at code 16, because its
       ladder segments and foot add contact pairs, and R4's share cannot
       equal it while R4 is built of whole units (trimmed-slope budget).
       The remaining difference is fixed and centred with the systematic
       slope, and its change over codes 11 to 22 is a line of the budget.
     - ``make tempco-budget`` (schematic, systematic slope at five
       points); tempco rows of the whole sign-off.
   * - L3
     - (review of the layout as drawn) The own LU.b measurement took Activ
       and pSD outside the wells as a tie, so the uncontacted ring inside
       each npn13G2 cell counted as one.
     - serious
     - A tie counts only where a contact on its p+ lies under Metal1 that the
       metal stack joins to a VSS label. Every npn unit now has three
       contacts on its own ring, strapped to its emitter.
     - lu_b row of the hawref_core configuration at zero (12 violations in
       the middle of the array before the contacts were drawn); tests of
       the rules bench on the core with its tie contacts removed, which
       fail the rule.
   * - L4
     - (review of the layout as drawn) signoff's LVS compares an npn13G2 by
       its emitter count only: a Q1 unit drawn with le = 1.5 um passed DRC
       and LVS, although it would change the 1:8 emitter area ratio to 1:4.8
       unseen.
     - serious
     - The own rules bench pairs every drawn npn13G2 (TRANS and EmWind) with
       the schematic's by emitter count, length and width. The tool's gap
       stays on the pending list with a reason that starts with 'tool:'.
     - npn_emitters row at zero; planted layout fault
       layout_q1_emitter_length (one Q1 emitter 1.5 um long, clean in DRC
       and LVS) must fail it.
   * - M1
     - (review of the 1:24 plan) A wake-up after a short power-down misses
       2 us, and the larger VG capacitance can only make it slower.
     - serious
     - VA, TAP and VB are emptied while EN is low (S1, N1).
     - wake_reenable, 20 ns to 10 us off, every corner, core extracted. The
       low-power re-enable ran outside CI (design failures).
   * - M2
     - (review of the 1:24 plan) With a systematic slope of +10.2 uV/K and
       a random sigma of 12.4 uV/K the worst point has a margin of 2.1 sigma
       to the 36 uV/K of the 60 ppm/C box.
     - serious
     - The forty-sample record at the two worst points gives the measured
       spread (datasheet, trimming). The yield target of systematic plus
       three sigma within 36 uV/K at every point is not shown by design.
     - ``make tempco-record``; tempco rows of the whole sign-off.
   * - M3
     - (review of the 1:24 plan) The budget left out resistor mismatch
       (0.44 % sigma per unit in the reviewer's run, 3.1 uV/K in all, mostly
       R4) and counted MP1 twice by treating the two mirror ratios as
       independent.
     - margin
     - The mirror is now counted per device: with the trimmed slopes of
       -37.1 uV/K per mV on MP2 and +26.6 on MP3, MP1's is +10.5 because a
       common shift of every mirror gate moves nothing, which gives 6.4 uV/K
       from the kit's 2.2 mV um. The resistor term is the reviewer's figure,
       not run here. The budget below is corrected.
     - trimmed-slope budget (calculation); ``make tempco-record``.
   * - M4
     - (review of the 1:24 plan) With MP3's drain held at VA the trimmed
       slope is flat with supply at +25 to +27 uV/K, so the 9:95 ratio
       leaves a large positive slope that the drain mismatch of MP1 against
       MP3 partly cancels, and that cancellation is the supply term.
     - margin
     - Not fixed. A cascode on MP3 whose drain follows VA with R4:R2 near
       10:104 was suggested. It needs headroom at 1.08 V and -20 C that the
       mirror does not have (design failures, supply dependence of VREF at
       cold).
     - systematic slopes of ``make tempco-budget`` at five points.
   * - M5
     - (review of the 1:24 plan) Leakage into VA and VB at ff and 100 C and
       the saturated detector's base current act at the hot end only, where
       the trim cannot remove them.
     - margin
     - Measured on the schematic: the detector draws 1.9 to 7.1 nA from VA
       over -20 to 100 C and the boost switches (1 by 2 um) leak at most
       0.2 nA. Both are in every run of the trim bench, which sweeps to
       100 C with the start-up in place.
     - tempco rows at fast_hot; ``make tempco-record`` at fast_hot, 1.08 V.
   * - M6
     - (review of the 1:24 plan) MR0 still conducts once VA is up, and its
       pull-up grows about 4.4 times from tt to ff, 100 C, 1.32 V, against
       1.2 times for the detector's current, so the release margin is not
       set.
     - margin
     - Not changed. Every wake-up and start-up run of the sign-off releases
       at every corner without mismatch. The release margin with mismatch
       at fast_hot was not run.
     - wake_fast, wake_lp, startup_1us and startup_1ms at every corner.
   * - M7
     - (review of the 1:24 plan) Phase margin and wake-up were given for
       fast mode at one point each, on the schematic.
     - margin
     - Both modes at every corner, both temperature ends and supplies are
       rows of the sign-off on the extracted core. The phase margin at
       codes 0, 16 and 31 is in the stability bench.
     - stability, wake_fast, wake_lp in the whole sign-off.
   * - M8
     - (review of the 1:24 plan) Under the 1 ms ramp VREF overshoots by
       up to 237 mV below the supply range.
     - margin
     - Known and pending. With the present core the peaks are 201 mV
       (fast) and 152 mV (low power) at slow_cold, -20 C.
     - startup_fast_1ms_peak and startup_lp_1ms_peak (pending).
   * - M9
     - (review of the 1:24 plan) One code serves both modes, but the
       budget covers one mode.
     - margin
     - The trim bench checks the low-power level and tempco with the code
       chosen in fast mode.
     - vref_lp and tempco_lp rows.
   * - M10
     - (review of the 1:24 plan) Placement symmetric about the centre
       cancels a linear gradient only. R4 and R1's units near the centre
       would leave R4 against R2 to a quadratic gradient.
     - note
     - The array has three rows with each chain's centroid on the centre
       unit, and R4's and R1's units in mirrored pairs among the R2 groups
       of the middle row. Second moments are not checked by the script.
     - none.
   * - M-S1
     - (review of the start-up change) The discharge device leaks 0.6 nA
       at ff and 100 C, 3.8 nA with a three-sigma threshold, out of Q1 only.
     - margin
     - Minimum length kept. The device is in every run with its mismatch.
     - tempco rows at fast_hot; ``make tempco-record``.
   * - M-S2
     - (review of the start-up change) EN low for under 10 to 20 ns leaves
       VA partly charged, so the fault can come back for short pulses.
     - margin
     - Not run below 20 ns.
     - none yet.
   * - M-S3, M-S5
     - (review of the start-up change) The boost is set by its switch at
       slow corners and grows 1.9 times at fast ones, so the wake-up peak
       at fast corners and at the crossing grows.
     - margin
     - The peaks stay within 30 mV at the three corners. At ss MOS with bcs
       passives the wake-up peak is 57.2 mV, under the 71 mV of the 1:8
       core (pending crossings_peak).
     - wake_fast_peak, wake_lp_peak, wake_fast_reenable_peak; crossings
       record.
   * - M-S4
     - (review of the start-up change) The boost flows into Q1, which the
       detector watches, so the start-up may release more than once.
     - margin
     - Not checked on X. The wake-up peaks stay within 30 mV.
     - none yet.
   * - M-S6, M-S7, M-S8
     - (review of the start-up change) Re-enable runs lack mismatch,
       low-power mode and off-times from 150 ns to 20 us, and VB keeps its
       charge.
     - margin
     - The re-enable rows cover off-times of 20 ns to 10 us at three
       corners, both temperature ends and supplies in fast mode, and VB is
       emptied while EN is low (N1). Mismatch is not run.
     - wake_reenable; low-power re-enable outside CI (design failures).
   * - M-S9
     - (review of the start-up change) Power-down current rises by about
       1.6 nA, 7 nA at three sigma.
     - note
     - Within the 100 nA row.
     - powerdown bench at fast_hot.
   * - M-S10, M-S11
     - (review of the start-up change) A slow or partial EN dip may cross
       other EN thresholds but not the inverter's, and a supply dip with EN
       high leaves VA charged.
     - note
     - Not run. The specification's ramps start from 0 V.
     - none.
   * - M-S12
     - (review of the start-up change) The shunt from every node to ground
       could hide a node with no DC path.
     - note
     - The same operating point with and without a 1 TOhm shunt differed by
       55 uV of VREF (design failures, slow operating points of the
       extracted resistor array).
     - scratch runs named there.
   * - N1
     - Fast-mode wake-up 0.3 to 10 us after EN falls took 2.08 us at
       slow_cold, 100 C, 1.08 V, because TAP stayed charged.
     - minor
     - Start-up empties TAP and VB while disabled. Reviewed with TAP pulled
       to VSS.
     - wake_fast_reenable, every corner.

Trimmed-slope budget
--------------------

Trimmed slope per unit of each offset from ``make tempco-budget`` (schematic,
no mismatch, temperature sweeps at code 16 and 17 and with 1 mV in series with
the amplifier's INM input, MP2's gates or MP3's gates). Sigmas from one hundred
fixed-seed mismatch operating points at tt, 1.2 V, 27 C, every block as
schematic: the amplifier's input-referred offset read as V(tap) - V(VA) in
closed loop, the mirror ratios from zero-volt sources in the drains. A 1 mV
offset on MP2's gates moves its ratio by 0.98 %. These are from the core as
built: 1:24, mirror units of 4 by 12 um, the amplifier's input pair 3.5 um
long without degeneration, and one resistor array.

.. list-table::
   :header-rows: 1
   :widths: 30 14 34 12

   * - Source
     - Sigma
     - Trimmed slope per unit (tt 1.2 V, fast_hot 1.08 V, slow_cold 1.32 V)
     - Slope sigma
   * - amplifier offset, every device
     - 0.569 mV
     - -12.82, -12.77, -12.87 uV/K per mV (-18.3 at 1:8)
     - 7.3 uV/K
   * - mirror, per device: MP2, MP3 and MP1 units
     - 0.159, 0.065, 0.159 mV
     - -37.1, +26.6, +10.5 uV/K per mV (MP1's from a common shift moving nothing)
     - 6.4 uV/K
   * - resistors: R4, R2B, R2A (review M3, the reviewer's run, not repeated here)
     - 0.44 % a unit
     - -19.3, +27.5, -7.6 uV/K per %
     - 3.1 uV/K
   * - trim quantisation, 2.0 mV step
     - 0.58 mV
     - 3.34 uV/K per mV of PTAT level (6.7 uV/K a code)
     - 1.9 uV/K
   * - R1's contact share over codes 11 to 22
     - 2.5 to 2.8 %
     - 1120 ppm/K a % against R4 (-950 against +170 ppm/K), on about 220 mV of PTAT level
     - 0.6 uV/K
   * - sum of squares
     -
     -
     - 10.4 uV/K

The mirror's sigmas are the kit's 2.2 mV um over each branch's gate area.
The one hundred operating points gave ratio sigmas of 0.220 % for I(MP2) /
I(MP1) and 0.164 % for I(MP3) / 6 I(MP1), which agree with them, but adding
the two ratios' slopes as independent terms would count MP1 twice (review
M3). The budget does not close to the 10 uV/K aimed at. A longer input pair, which
would take the amplifier's term to about 5 uV/K, cost the phase margin (design
failures, amplifier input pair against the trimmed slope), and a larger mirror
unit costs the wake-up through VG's capacitance.

The systematic slope after trim, taken at the level that gives 600 mV, is
-0.3 and +9.3 uV/K at slow_cold, 1.08 and 1.32 V, +1.1 and +10.2 uV/K at
fast_hot, and +6.9 uV/K at tt, 1.2 V, against the aim of 5 uV/K. The 9:95
ratio of R4 to R2 centres it. It grows by about 9.5 uV/K from 1.08 to 1.32 V at
every corner, from the drain voltage of MP1 at VA against MP3 at VREF (design
failures, supply dependence of VREF at cold), and no ratio of whole units
removes that spread. The schematic runs that give these figures carry the
start-up detector's base current from VA, 1.9 to 7.1 nA (0.08 to 0.28 % of
branch A) from -20 to 100 C at tt and ff, and the leakage of the boost
switches into VA and VB, at most 0.2 nA at ff and 100 C. Both are in the
systematic slope above, and the detector's part changes by under 0.5 nA
between 1.08 and 1.32 V.

Every joint of the array is a contact pair of one rppd unit, so R2A, R2B and
R4 carry 1.60 % of contact resistance each. R1 carries 2.65 % at code 16,
because the ladder's 15 segments below the tap and its foot each add a
contact pair. Equal shares for R4 and R1 at code 16 would need R4 to carry
ladder-like segments, and R4 would then part from R2 by the same amount. The
difference is constant over the samples and is centred with the rest of the
systematic slope. Its change over the codes in use is the line above.

VG carries 32 mirror units of 48 um2 (12.5 pF at tt in an AC run of the
review), the 16 bias legs and the start-up's replica, pull-up and boosts
(175 um2 of gate, about 1.4 pF in proportion), and the 3.9 pF capacitor,
about 18 pF in all. The start-up sink on VG stays 0.3 um wide, and the boost
into VA while the start-up acts is three branch currents instead of two. The
fast-mode tail stays at 3.5 uA and the supply currents are unchanged. With
the core extracted, single runs of the wake_fast deck at slow_cold, 100 C,
1.08 V gave 1.90 us with the old boost and a 0.6 um sink, 2.00 us with 2.5
branch currents and the 0.3 um sink, and 1.90 us with three. Four branch
currents gave 1.81 us but ran the tt wake-up 19 % ahead of the model, against
9 % with three (model bench, tt). A 0.6 um sink raised the wake-up peak at ss
MOS with bcs passives, -20 C, 1.32 V to 75.4 mV. The fast-mode phase margin on
the schematic is 53.4 degrees at fast_hot, -20 C, 1.32 V.
Q2 stays 32 instances of three emitters. As 96 one-emitter instances every
run of the extracted core took about 1.8 times as long.
