# Design failures

Each entry gives what failed, where it was seen, its cause and the fix.

## Zero of slope fitted against temperature-flat R1

The first R2 was fitted on the core with an ideal amplifier and with R1 as
plain SPICE resistors, so R1 had no temperature coefficient while R2 (rppd) had
170 ppm/K. On the full schematic with an rppd ladder, VREF fell by 54 uV/K
(box tempco 91 ppm/C, tt, code 16, op runs at -20, 27 and 100 C).
The fit was repeated on the netlist with every resistor rppd. R2 grew from
390 kOhm to 416 kOhm (unit length 62.9 um to 67.2 um) and R4 from 37.9 kOhm to
39.6 kOhm. The same stand-in run then gave 3.7 ppm/C.

## Start-up reference current too strong at cold and high supply

The detector's pull-up was first a PMOS with its gate at VSS (W 0.15 um,
L 40 um). At tt, -20 C and 1.32 V it drew 217 nA, more than the detector
transistor on VA carries at the operating point (about 200 nA), so the start-up
never released. Its sink stayed partly on and VREF sat at 630.9 mV (op bench,
tt, -20 C, 1.32 V). The pull-up gate was moved to VA, so it is strong in the
zero state and weak once the core is up, and a second pull-up on VG adds a
fixed share of the core current. The detector node is held high while EN is
low and the sink is gated by EN, so the start-up still acts at once on enable.
The op bench then showed the detector released (X under 31 mV) at all nine
supply and temperature points of all three corners.

## Temperature sweep stalled with a hard-limited stand-in amplifier

While R2 was fitted, a `dc temp` sweep of the core with a stand-in amplifier
(a behavioural source with hard output limits, used in a scratch run only)
stopped at 40 C with "timestep too small" in Q1. A stand-in with a smooth
(tanh) limit ran the sweep through. Self-heating is off on every npn13G2
instance (`selft=0`) as well: at about 1 uA per unit it heats the junction by
under 10 mK, and the PDK's self-heating node is known to stall the solver near
zero current, which every start-up passes through. That second point was not
tried separately here.

## Current ratios lost to drain voltage and finger width in weak inversion

The first amplifier had pmos sources on a PBIAS line and a tail on NBIAS,
with the ratios set by widths of unequal fingers. At tt, 27 C the tail drew
10 uA where 4.5 uA was intended, because the lv nmos gains about a fifth of
its current per 0.3 V of drain voltage in weak inversion even at L = 4 um, and
because devices of unequal finger width sit at unequal thresholds. The tail
then took more than both sources could give, the folding nodes collapsed and
VREF sat at 993 mV (op bench, tt). Every mirror now repeats its reference's
finger, the nmos devices that set currents sit under cascodes, and the
reference diodes see drain voltages close to those of their copies.

## Nmos mirror in triode at the fast corner in low-power mode

With the plan's nmos mirror at the bottom of the folded cascode, VREF rose by
40 to 70 mV at 100 C in low-power mode (op bench, tt and fast_hot) and by 5 to
12 mV in fast mode. At ff and 100 C a long lv nmos at IC 0.02 has a VGS of
about 10 mV, so a self-biased mirror held its devices at one UT of drain
voltage. The sizing tool's leakage-floor table flagged the same device. The
difference is now taken by a pmos mirror at the folding nodes, and the nmos
devices only carry fixed currents under cascodes whose gate comes from a dense
NCAS diode, which keeps their drains a few UT up whatever the threshold. The
op bench then gave 597.6 to 603.7 mV at all three corners in both modes.

## Phase margin lost to the input gate

The first complete loop gave 20 to 34 degrees in fast mode (stability bench,
tt over -20 to 100 C), and the wake-up rang into a limit cycle with the
start-up. Taking INP from VB instead of the tap changed the margin by only 2
degrees. A quarter-size input pair gave 20 degrees back, so the lag came from
the input gate on the tap and on VA, which see 70 and 24 kOhm. 2 pF of MIM on
VA, which makes VA as slow as the tap so that their difference lags less, 3 pF
of MIM on VG, which lowers the unity gain to about 0.86 MHz at typical, and a
smaller fold and input together gave 53.0 to 63.5 degrees at all three
corners.

## Start-up fired again after the wake-up

At fast_hot, -20 C, 1.32 V the wake-up stayed outside the 0.5 % band for the
whole 3 us after EN (wake_fast bench). The sink of about 50 uA drove VG so far
that VREF reached 1.29 V, and the pull-up of the detector, whose gate is on
VA, was strong enough at high supply and cold to hold the release close to
the operating point, so each small undershoot fired the start-up again. The
sink was made 1 um long, a second detector unit halves the release fraction,
and the pull-up was given the strength that the 1 us supply ramp at ss and
100 C needs (with a 40 um pull-up the start-up there began only at the end of
the ramp and missed the 0.5 % by 0.26 %). A pull-up with its source on VG was
tried and dropped, because it discharged the detector node into VG as VG fell.

## Power-down current at the fast corner

With EN low the supply drew 829 nA at fast_hot, 100 C, 1.32 V (powerdown
bench). The lv nmos of 1 um or more leaks a few percent of its specific
current at VGS = 0 there, so the tail and sinks of the amplifier, the sink
switch of the start-up and the nmos of every inverter conducted. An nmos cut
of minimum length, whose threshold is the highest, now sits under every nmos
source of the amplifier, the start-up's enable switch and the inverters' nmos
are at minimum length, and the current is 31 nA.

## Ptat bias from VA

To hold the amplifier's gm over temperature its bias was taken once from an
npn on VA, whose current is dVBE/R1. The phase margin rose to 66 to 69
degrees, but the wake-up fell into a limit cycle with the start-up at every
corner (wake_fast bench, 25 of 27 points gave no value). The bias then grows
exponentially with VA during the overshoot of the start-up. The bias was put
back on the VG mirror legs.

## Search result of the sizing tool in the loop

The devices that the sizing tool's search chose (IC 0.063, input 2 um long)
gave 50.2 degrees at fast_hot, -20 C, 1.32 V in the stability bench, and one
wake-up run at slow_cold, 27 C, 1.32 V stalled in the solver for over 18
minutes of CPU time before it was stopped. The devices of the earlier hand
iteration, with a 3.5 um input, a 1.5 um fold and 4 um sinks, gave 53.0
degrees and no stall, so they were kept, and the sizing report evaluates them
in its section on the devices as built.

The tool did not know the lag of the input gate on the tap and on VA. It now
estimates the phase margin at the loop's worst point from the source
resistance and capacitance of both inputs, taken from an ac run of the
extracted core and ladder, and holds it to 55 degrees. Its new choice (input
2 um, fold 1 um, sink 3.5 um, loop unity gain 0.84 MHz) gave 55.06 degrees and
a wake-up of 1.75 us, but a wake-up peak of 18.5 mV against 5.7 mV, and two
operating points with EN low at fast_hot, 100 C, 1.32 V did not converge on
the extracted core. The extracted core carries its npn13G2 units without the
schematic's selft=0, so their self-heating is on there, and the same
power-down run converged once selft=0 was added to the extracted units.
The devices as built stay (sizing report, sections on the phase margin and on
the search's choice in the benches).

## False operating point in a temperature sweep

In one mismatch sample at tt (seed 6, 1.2 V) the trim bench reported a box
tempco of 5978 ppm/C. The operating point at 27 C was right (599.9 mV), but
the first point of the temperature sweep, a fresh solve at 25 C from the
nodeset, converged to 1014 mV and the sweep followed a false branch near
585 mV from there. The nodeset then named only VG, VA, the tap, VC and VREF.
It now gives the start-up's detector node, NBIAS, NCAS and the amplifier's
folding and tail nodes as well, and the same sample gave 16.3 ppm/C. The
trim bench also stops with an error when the sweep's start at 25 C lies more
than 3 mV from the operating point at 27 C.

The first CI run then failed the operating point of the stability bench at
slow_cold, -20 C, 1.32 V ("transient op failed, timestep too small"), whose
nodeset also named the core nodes alone. It now carries the same fuller
nodeset, and that point gave 56.7 degrees in fast mode.

## Supply-dependent slope after trim

The first full trim runs (trim bench, ten samples a corner) missed the tempco
row at slow_cold, 1.08 V, in sample 10 with 61.8 ppm/C in fast mode and
60.4 ppm/C in low-power mode. The slopes of all samples shared a mean of
-12.6 uV/K at 1.08 V, -6.0 at 1.2 V and -2.0 at 1.32 V (tt) around a spread of
12.6 uV/K, so a systematic part added to the random one. R2 had been fitted
with a stand-in amplifier. Its units were made 0.3 % longer, which moves the
trimmed slope by about +6 uV/K, and the worst sample then gave 42.2 ppm/C at
slow_cold and 52.6 ppm/C at fast_hot. The dependence on supply itself, about
10 uV/K from 1.08 to 1.32 V, is still there.

## Start-up sink leaking at the fast corner

In low-power mode at fast_hot the trimmed slope was 13 uV/K higher than in
fast mode, and the curve bowed by 0.7 mV (trim bench). The start-up's sink
leaked 12 nA from VG at 100 C with its gate at 17 mV, which the low-power
amplifier must take up with an input error. A minimum-length nmos in series
on the same gate cut the leakage to 0.4 nA and moved VREF in low-power mode at
fast_hot, 100 C, 1.32 V by -2.8 mV, back towards fast mode.

## Wake-up overshoot from a late start-up release

The wake-up row was met, but VREF peaked at 1.15 V, 547 mV above its final
value, 0.35 us after EN (wake_fast bench, tt, 1.2 V, 27 C). The start-up sink
slews VG at about 2.5 V/us, and the detector on VA releases only once Q1
carries its share. VA carries about 3.3 pF (the 2 pF MIM of the amplifier and
the input gate) on a 2.5 uA branch, four times the charge per unit of current
that VREF needs (5.1 pF on 15 uA), so when the detector releases, VG is 0.15 to
0.3 V past its operating point and the core runs at three to six times its
current. The amplifier then pulls VG back with its tail current alone.

Changes tried on copies of the cells, each with the wake_fast bench at tt,
1.2 V, 27 C and the stability bench at fast_hot, -20 C, 1.32 V (schematic):

| Change | Peak above final (mV) | Fast-mode phase margin (deg) |
|---|---|---|
| none | 547 | 53.0 |
| MIM on VA removed | 500 | 41.1 |
| rppd of 5 to 21 kOhm between VA and INM, MIM on the amplifier side | 539 to 545 | 54.1 to 55.2 |
| MIM between INM and INP instead of to VSS | 510 to 513 | 17.4 to 30.0 |
| pull-up share of the core current (XMR1) removed | 549 | not run |
| sink 3 um long instead of 1 um | 521 | not run |
| pmos diode switched onto VG while the start-up acts | 479 to 503 | not run |
| extra mirror units into VA while the start-up acts | 532 to 538 | not run |

A run with an ideal behavioural sink that stops exactly at the operating
value of VG, used as a reference in a scratch copy only, gave 1.10 to 1.25 us
at tt and at slow_cold (-20 C and 100 C, 1.08 V) with no overshoot. The sink
must therefore stop close to the final VG without waiting for VA.

## Supply dependence of VREF at cold

VREF moved by -4.0 mV/V from 1.08 to 1.32 V at tt, -20 C, and by +0.9 mV/V at
100 C (op bench, code 16, schematic), which changes the trimmed slope by about
10 uV/K across the supply range. The amplifier's two stacked pmos diodes were
suspected first, but its input offset moved by only 17 uV over the same step.
In a scratch copy whose output mirror drain was held at VA by an ideal source
(its current copied into R4), the step gave -1.0 mV/V at -20 C and -0.5 mV/V
at 100 C. Most of the dependence is therefore the drain voltage of MP1 (VA, a
VBE) against that of MP3 (VREF, 0.6 V): at cold MP1 sits at 0.38 V of
source-drain voltage at 1.08 V, close to the edge of saturation, where its
output conductance is several times that of MP3. Doubling the mirror length at
the same W/L gave -2.7 mV/V, at twice the gate capacitance on VG, which the
wake-up cannot afford. Cascodes do not fit in 1.08 V. The effect is kept and
printed as the line regulation of the op bench.

## VREF disturbed by a change of FAST while enabled

A change of FAST with EN high moved VREF by 30 to 39 mV at every corner, and
VREF took 0.65 to 1.21 us (to fast) and 1.91 to 4.52 us (to low power) to come
back within 0.5 % (mode_change bench, all three corners, -20 to 100 C, 1.08 to
1.32 V). The seven switched legs of the bias generator turned on or off in a
few hundred nanoseconds, so the amplifier's folding node (about 3.5 pF) moved
by its weak-inversion share of ln 8 at once. That charge comes from the left
branch alone, which threw VG off by 7 to 9 mV, 6 % of the core current, until
the loop pulled it back.

The leg switches' gate now crosses their turn-off in tens of microseconds:
1 pF of MIM on FASTB, a fast replica pull-up to just short of the turn-off, a
weak leg of 4 to 10 nA through it, and a sink 6 to 11 nA stronger for the
return. Shorter ramps were tried first with an ideal source on the switch gate
at tt, 1.2 V, 27 C (scratch runs): 0 to 1.2 V in 5 us and 20 us gave 21.5 and
9.0 mV to low power, and a jump to the turn-off followed by a 5 to 20 us ramp
gave 15.5 to 5.4 mV with 4.2 to 8.6 us back to the band in fast mode. A
replica leg of four units switched in steps kicked VG by 3.0 mV, and a sink
referenced to the replica current spread so far over corners that the change
to fast stalled at tt. With the slow drive the worst disturbance is 1.71 mV
to low power and 1.46 mV to fast over all 27 points, and VREF never leaves
the band. FASTB is held low while EN is low, so a wake-up in low-power mode
starts on the full bias and reaches low-power current tens of microseconds
later.

The start-up now stops its sink near the operating VG without waiting for VA.
A replica of the core current (W 4 um, L 2 um on VG, within 1 % of four
mirror units over the corners) feeds an rhigh and rppd divider, and an nmos
on that node takes the sink's gate down as the replica nears its final
current, so the sink fades over the last third instead of stopping late.
While the detector holds WAKE, extra legs charge VA and VB and two small
pulls bring the amplifier's folding nodes down. In the scratch runs of the
change (schematic core) the peak above final fell to at most 1 mV on
wake_fast, wake_lp and startup_1us at every corner and point, and wake_fast
took at most 1.69 us. Under the 1 ms supply ramp VREF still rises 48 to
236 mV above its final value at -20 C and 27 C, while it stays within 5 mV at
100 C; that case is open.

## Trimmed slope not centred over the corners

With the first start-up the trimmed slope without mismatch was -11.1 uV/K at
fast_hot, 1.08 V, -13.8 uV/K at slow_cold, 1.08 V and -7.3 uV/K at tt, 1.2 V
(the trim bench's script run on the nominal models with the core as
schematic), and forty mismatch samples at fast_hot, 1.08 V gave a mean slope
of -17.9 uV/K. R2 had been centred on tt alone. With the new start-up and R2's
units made 0.4 % longer, the same nominal runs gave -8.1 to +9.9 uV/K over the
three corners at 1.08 to 1.32 V. The start-up was not run with the old R2 on
its own, so the two changes are not separated.

## Trimmed tempco over mismatch with the core extracted

With the core as its extracted layout the mismatch draws of the trim bench
changed, and the tempco rows missed in one of ten samples (CI run of the
committed design, R2 units 67.67 um): 66.6 ppm/C in fast mode and 67.3 ppm/C
in low-power mode, sample 7 at tt and at slow_cold, 1.32 V. A second attempt
with R2 units of 67.53 um, half the centring step, gave 67.5 ppm/C in sample 4
at tt, 1.32 V (trim bench, ten samples at tt and slow_cold at 1.32 V and at
fast_hot at 1.08 V), so the miss is random and not a matter of centring. The
units stay at 67.67 um.

A third attempt gave the core mirror four times its gate area (units W 8 um,
L 16 um, the same W/L), which halves the ratio mismatch of MP1, MP2 and MP3.
Sample 7 got worse, 67.6 ppm/C in fast mode and 71.9 ppm/C in low-power mode
(trim bench, tt, 1.32 V, ten samples, every block as schematic, R2 not
centred again), and sample 10's temperature sweep started on a false
solution. The mirror is therefore not the main source of sample 7's slope,
and the quadrupled gate capacitance on VG would also cost the wake-up. The
units stay at W 4 um, L 8 um.

Forty samples after the new start-up (trim bench, fast_hot, 27 C, 1.08 V,
core extracted) gave a tempco of 2.0 to 66.9 ppm/C in fast mode, mean 25.9,
sigma 15.8, mean plus three sigma 73.4 ppm/C, with two samples above
60 ppm/C and 21 of 40 within the 30 ppm/C stretch row. The slope fitted to
each sample's sweep had a mean of -8.4 uV/K and a sigma of 16.2 uV/K. Low-power
mode was alike (mean 25.4, sigma 15.3, worst 64.0 ppm/C). Cutting the random
part needs a lower amplifier offset, whose input pair is held by the
capacitance limit on VB, so the rows stay pending with their best figure.

## Supply-ramp peak below the supply range

Under the 1 ms supply ramp VREF rises above its final value while the supply
is still below the 1.08 V range: 837 mV against 600 mV at slow_cold, -20 C,
with the peak at a supply of 0.874 V (scratch run of the 1 ms ramp, fast
mode, every block as schematic). There the mirror units of branches A and B
have their drains at VA, about 0.75 V, and no headroom left, so the loop
holds VG near VSS asking for more core current, while MP3 has its drain at
VREF and passes a larger current into R4. At 100 C VA is lower and the peak
stays under 5 mV. Attempts, each on a copy of the cells with the same run:

| Change | Peak above final (mV) |
|---|---|
| new start-up (replica stop), as committed | 237 |
| one R4 unit (5.45 kOhm) between MP3 and VREF | 137 |
| two R4 units (10.9 kOhm) between MP3 and VREF | 60 |

The series resistor starves MP3 as VA starves MP1, but it also takes 0.16 V
of MP3's headroom at 1.08 V, and more of it would put MP3 out of saturation
at 1.08 V. It was not adopted. Keeping VREF low until the supply can carry
the core needs a supply detector whose threshold lies between 0.9 V and
1.08 V at every corner, which was not designed.

## Time step too small under the 1 ms supply ramp

With the new start-up the 1 ms ramp stopped with "timestep too small" in a
core npn at 5 of 27 points (CI run, tt, 27 C, 1.08 V among them), and the
trim search's operating point failed once in 90 runs (tt, 1.08 V, sample 5).
The WAKE inverter's pmos was of minimum size, so the amplifier's fold pulls
came on with a fast edge. With that pmos 4 um long the edge is slower, and
the ramp ran at all 27 points (startup_1ms, every corner,
core extracted). The trim search's nodeset now names the start-up's WAKEB,
WAKE, sink gate and replica node as well, and the same ten samples at tt,
1.08 V all converged.

## Slow folding nodes after a low-power wake-up

In low-power mode the amplifier's folding nodes nl and fl start from VDD at
enable and take about 3 us to come down on the sink currents. Until then the
output can only sink current, so once the start-up had released, VG was
pulled 10 mV low and VREF rose by 45 mV. These figures come from scratch runs
made while the replica start-up was built, and their bench and corner were
not recorded. Two weak pulls (W 0.15 um, L 10 um), each behind a
minimum-length switch against leakage, now take nl and fr down while WAKE is
high. They are sized alike so that the output current is unchanged.

## Fast WAKEB edge under the 1 ms supply ramp

With fast edges on both WAKEB and WAKE, the 1 ms ramp of the replica
start-up stopped with "timestep too small" at 8 of its 27 points
(startup_1ms bench). The pull-up of WAKEB on the X side was made 20 um long,
so that WAKEB rises over tens of nanoseconds at the release. The stops that
remained, at 5 points, ended once the WAKE edge was slowed as well, which the
section "Time step too small under the 1 ms supply ramp" describes.

## Second DC solution in one trim sweep on the schematic core

With every block as schematic, one of 90 trim runs gave no value (tt, 1.08 V,
sample 1): the temperature sweep's first point at 25 C landed at 798 mV
against 599.0 mV from the operating point at 27 C, and the bench stopped with
an error as it should. Starting the sweeps at 27 C instead of 25 C found the
same kind of solution, 796 mV at 27 C, so that change was not kept. A replay
of that session's commands showed it with VG 30 mV low, VA and the tap 11 mV
high and the start-up released, while the operating point at 27 C, solved
just before in the same session, gave 599.0 mV. The extracted core gave values
in all 90 runs of the same seeds. The cause is open; the bench reports such a
run as an error and never as a figure.

## Wake-up after a short power-down

A wake-up that comes 20 to 150 ns after EN falls takes up to 3.31 us against
2 us, and 18 of the 54 points miss (wake_reenable bench at the three corners,
-20, 27 and 100 C, 1.08 and 1.32 V, 20, 60 and 150 ns off, core extracted).
The worst is slow_cold, 100 C, 1.32 V after 60 ns off. The 2 pF on the
amplifier's input holds VA for microseconds after EN falls, so on the next
rising edge the detector on VA releases within tens of nanoseconds, the sink
hardly acts, and the core and the bias restart from about half their current
at the amplifier's own pace. The peak of these wake-ups stays at 18.6 mV or
less.

An nmos from VA to VSS, driven by an inverter on EN, empties VA while EN is
low. Its size trades the two re-enable rows against each other, and its
length sets its leakage (wake_reenable at slow_cold, every point, core
extracted, scratch copies of the start-up; the first and last sizes also at
tt and fast_hot, where they met both rows). The last two sizes ran with the
1 TOhm shunt described below in the wake-up decks.

| Discharge | Longest re-enable | Highest peak | VREF moved at ff MOS, wcs passives, 100 C, 1.08 V |
|---|---|---|---|
| 0.15 um by 1 um | 1.81 us | 29.0 mV | -1.2 mV |
| 0.3 um by 1 um | 1.90 us | 28.2 mV | not run |
| 0.6 um by 1 um | 1.93 us | 19.4 mV | not run |
| three 0.15 um by 0.13 um in series | 1.91 us | 28.8 mV | not run |
| 0.15 um by 0.13 um | 1.93 us | 20.4 mV | -0.05 mV |

Every size met both re-enable rows at slow_cold, but none was built, because
the two sizes run through the whole sign-off each left operating points
unsolved, singular on the inner nodes of the extracted core's npn devices and
resistors. With 0.15 um by 1 um the disabled state of wake_lp (slow_cold,
27 C, 1.08 V) and the 1 ms ramp at fast_hot, 27 C, 1.2 V stopped, and 0.3 um
by 0.13 um stopped the disabled state of wake_reenable at slow_cold, 27 C,
1.08 V. A 1 TOhm shunt from every
node to ground (the rshunt option of ngspice) solved those points but, in
every deck, stopped one trim run (slow_cold, 27 C, 1.32 V, sample 10), and
with 0.15 um by 0.13 um and the shunt in the five decks that start with the
core off or ramp the supply, one trim run (tt, 1.2 V, sample 2) and the 1 ms
ramp at fast_hot, 27 C, 1.2 V stopped. The row stayed pending.

Those unsolved points were the floating resistor bodies of the extraction
(slow operating points of the extracted resistor array, below). With 10 TOhm
on every node in the sign-off configurations and the core at 1:24 with 12 um
mirror units, the re-enable after 60 ns off had grown to 5.4 us at slow_cold,
100 C, 1.08 V, because the larger VG capacitance slows the amplifier's own
restart. The 0.15 um by 0.13 um discharge is now built. The wake_reenable
bench gave 1.963 us and 27.2 mV at most over its 54 points in the last CI run
(core extracted).

## Start-up stop at the crossings

At the crossings of the MOS corner against the passives and bipolars, the
start-up's stop moves apart from the final core current, because it compares
an nmos threshold with a resistor current. VREF overshoots by 71 mV at ss MOS
with bcs passives and the fast-mode wake-up takes 2.015 us at ff MOS with wcs
passives. Three changes to the stop were recorded in the crossings record
(an npn stop, the same with an emitter resistor, and with a mirrored sink).
Each met or nearly met the crossings but cost a sign-off row's margin or the
model's agreement, so none was built and both crossings are listed as
pending.

## Phase margin lost to the 1:24 core

Q2 was made three times larger (96 emitters against Q1's 4) to scale every
offset that is not PTAT by ln 8 / ln 24, with R1 1.53 times longer. The loop
gain through VG rose by about 1.33 with R1, and the fast-mode phase margin fell
from 56.8 to 40.2 degrees at fast_hot, -20 C, 1.32 V (stability bench, every
block as schematic, Q2 as 96 single-emitter units). A VG capacitor of 8.4 pF in
place of 3.9 pF, with 2.75 pF on INM, gave 50.7 degrees, but the fast wake-up
at slow_cold, 100 C, 1.08 V grew from 1.75 to 2.14 us, because after the
start-up's release the tail current slewed the larger capacitance. The same
capacitance with 2.75 pF on INM alone stalled the wake-up for 0.4 us after the
release. The gain was taken back instead with 6.2 kOhm of source degeneration
in the input pair and both capacitors as before: 53.8 degrees and 1.74 us at
those points.

## Mirror changes tried against the trimmed slope

Three changes of the core mirror were run with the 1:24 core in the
trimmed-slope budget script (`benches/tempco_budget.py`, schematic, tt, fast_hot
and slow_cold at 1.08 and 1.32 V, no mismatch). Units 16 um long at the same
width cut the slope per mV of MP2's gate offset from -44.7 to -32.7 uV/K and
doubled the gate area, but the systematic slope after trim then spread from
-6.3 to +14.6 uV/K over the supply range (-5.5 to +8.6 uV/K with 8 um units).
Units 12 um long gave -37.3 uV/K with a spread of -0.8 to +12.5 uV/K, and a
fast wake-up of 2.58 us at slow_cold, -20 C, 1.08 V (wake_fast bench, schematic,
no other change). The larger gate capacitance on VG and the bias legs and
start-up replica, whose lengths no longer match the units', were not
separated as causes. About 60 mV of source degeneration in MP1, MP2 and MP3 halved the
mirror's slope per mV (-21.9 uV/K), but the slope at slow_cold, 1.08 V fell
22 uV/K below the other points as MP1 lost its headroom, and every other pmos
on VG would need the same degeneration to keep its share. None was built. The
units stay 4 um by 8 um.

## Second DC solution with the 1:24 core

With the 1:24 core as schematic, one of 90 trim runs (slow_cold, 1.08 V,
sample 1) found a solution at 979 mV in its temperature sweep from 25 C, against
600.2 mV at 27 C. The nodeset of every bench still put VC at 0.57 V, while it
sits at 0.545 V at tt with the larger Q2. With VC at 0.55 V in the nodesets
of the op, trim, stability and budget benches the run converged at all ten
samples of that point. The second solution itself is still there, so the trim bench goes on
reporting such a run as an error.

## Amplifier input pair against the trimmed slope

The amplifier's offset is the second term of the trimmed-slope budget (0.60 mV
sigma over forty mismatch operating points at tt, -12.8 uV/K per mV), and the
input pair carries most of it. With the pair 7 um long instead of 3.5 um the
offset sigma fell to 0.53 mV on the same forty seeds, but the fast-mode phase
margin at fast_hot, -20 C, 1.32 V fell from 53.4 to 42.2 degrees (stability
bench, schematic). The tap that drives INP sits behind about 70 kOhm of
ladder and branch impedance, so the larger gate area moves the input pole
toward the 0.8 MHz crossover. A 5 um pair gave 48.7 degrees, and the 7 um
pair with the compensation capacitor raised from 51 to 60 um square gave
44.9 degrees. The source degeneration that the 1:24 core first used to take
back its loop gain raised the offset sigma to 0.64 mV through the resistors'
own mismatch. The pair stays 3.5 um long without degeneration, and the
budget does not close to 10 uV/K (10.4 uV/K, design review, trimmed-slope
budget).

## Centring the trimmed slope with one resistor unit

With R2A, R2B and R4 drawn from one unit, the ratio R2/R4 that centres the
trimmed slope can only move in whole units. 74 units of R2 against 7 of R4
(the old R4 unit) moved the slope by -3.9 uV/K, while R1's extra contacts in
the array (its fixed part of 5.65 kOhm units below a ladder of short
segments) moved it back by about +5, and the systematic slope after trim
spread from +2.8 to +13.3 uV/K over the corners and supplies
(`benches/tempco_budget.py`, schematic). 95 against 9 units of 4.39 kOhm
gives -0.3 to +10.2 uV/K. The spread itself, about 9.5 uV/K from 1.08 to
1.32 V at every corner, is not a matter of the ratio, and a ratio that
centres it exactly (179 against 17) would need over 400 units.

## Slow operating points of the extracted resistor array

With 215 resistor units in the core, one trim run on the extracted core took
330 s against 15 s on the schematic, and one wake_fast point 241 s. The
extraction puts the body of each rppd unit on a node of its own, joined to
ground only by 1e15 Ohm and to the rest by femtofarads, and every operating
point went through dynamic gmin stepping. The same operating point took 60 s
as extracted, 4.3 s with the capacitors dropped and 4.9 s with 10 TOhm from
every node to ground (the rshunt option of ngspice), which moved VREF by 5 uV
(1 TOhm moved it by 54 uV). With rshunt=1e13 the trim run took 34 s and the
wake_fast point 28 s, with the same figures to within 0.03 ppm/C and 0.1 ns.
But 10 TOhm sits at the edge (100 TOhm was as slow as none), and one of the
80 runs of the forty-sample record (slow_cold, 1.32 V, sample 39) stopped on
a singular matrix at the emitter of a dummy npn in its third operating
point. The same operating points solved with 1 TOhm, 100 TOhm and without a
shunt. The sign-off configurations now set rshunt=1e12, which costs 55 uV of
VREF, a fortieth of a trim step.

## Start-up boost against the wake-up and the model

The 12 um mirror units slowed the fast-mode wake-up at slow_cold, 100 C,
1.08 V to 1.90 us (core extracted, the start-up sink widened to 0.6 um). A
wider sink raised the wake-up peak at ss MOS with bcs passives, -20 C, 1.32 V
from 71 to 75.4 mV. A boost of 3.5 branch currents into VA with a 0.4 um sink
gave 1.73 us and 59.3 mV, but the 1 ms supply ramp then stopped with
"timestep too small" at fast_hot, 27 C, 1.08 and 1.32 V in a core npn, while
2, 3.5 and 4 branch currents with 0.4, 0.6 and 0.3 um sinks ran that point.
Four branch currents with the 0.3 um sink gave 1.81 us and 56.6 mV, but the
whole sign-off then failed model_wake at tt (model 1.460 us against 1.224 us,
19.3 %), because the model's delay counts only the sink's charge on VG and
not the boost on VA. Three branch currents give 1.90 us at slow_cold, 9.2 %
at tt and 1.963 us for the re-enable after 150 ns at slow_cold, 100 C,
1.08 V (single benches, core extracted), and were built.

## Parallel layout builds in the kit's temporary folder

In a whole sign-off run the two planted layout faults build the layout side
by side, each in its own copy of the project. Once, one build stopped in the
kit's PCell library with "No such file or directory: /tmp/rfcmim_code_pre.py".
The library writes its preprocessed code to that fixed name under the
temporary folder and removes it after loading, so the other build had
removed it first. `make layout` now gives each build a temporary folder of
its own under `build/layout/`.

## Wake-up after a power-down of 0.3 to 10 us

After a power-down of 300 ns to 10 us the fast-mode wake-up took up to
2.080 us against 2 us (wake_reenable at slow_cold, 100 C, 1.08 V, core
extracted): 2.065, 2.080, 2.061, 2.043 and 2.015 us after 300 ns, 500 ns, 1, 2
and 10 us off. The re-enable rows then ran 20 to 150 ns off only, while VB
still holds the tap switches on, and the first wake-up starts from the
powered-down operating point. TAP reaches the ladder only through the tree's
pmos switches, whose wells sit on VB. Once VB and the ladder fall to a few
hundred mV the switches stop conducting and TAP keeps its charge (320 mV
after 500 ns off), while the start-up empties VA. At the next enable the
amplifier sees INP about 0.3 V above INM and drives VG up against the sink,
so the core current is short when the start-up releases.

The start-up now empties VB as well while EN is low, and ties TAP to VB. The
re-enable bench now starts from the enabled operating point and runs eight
off-times from 20 ns to 10 us. Each trial below ran it at slow_cold, 100 C,
1.08 V (core extracted), and the op bench at fast_hot, 100 C, 1.32 V.

| Pulls while EN is low | Longest re-enable | VREF moved at fast_hot, 100 C, 1.32 V |
|---|---|---|
| VA only, as before | 2.080 us, 500 ns off | none |
| VA and TAP to VSS, lv 0.15 by 0.13 um | 1.983 us, 500 ns off | not run |
| VA, TAP and VB to VSS, lv 0.15 by 0.13 um | 1.915 us, 1 us off | +0.42 mV |
| TAP and VB to VSS thick oxide 0.3 by 0.45 um | 1.914 us, 1 us off | +0.01 mV |
| VB to VSS thick oxide, TAP to VB lv | 1.914 us, 1 us off | +0.01 mV |
| VB to VSS thick oxide, TAP to VA lv | 1.915 us, 1 us off | +0.01 mV |
| VB to VSS and TAP to VB, both thick oxide | 1.912 us, 1 us off | +0.01 mV |

The lv pull leaks 0.62 nA at ff, 100 C, 0.55 V, the thick-oxide one 12 pA,
and it still conducts 6 uA at ss with 1.08 V on its gate. The fourth passed
the whole re-enable bench, but at the crossing of ss MOS with bcs passives,
100 C, 1.32 V the first wake-up in both modes stalled with EN low, ngspice
cutting its step over and over at 19 ns with every node still (stopped by
signoff's time-out after 30 minutes). With either thick-oxide pull alone, or
with both as lv devices, the same deck ran. The fifth ran there and met every
re-enable point (at most 1.914 us and 22.7 mV over the 144 points), but in a
whole sign-off run the trim bench's operating point of one code stopped on a
singular matrix at the internal base of a core npn (tt, 27 C, 1.2 V, sample
4). Without the TAP switch, with TAP pulled to VSS by a thick-oxide device,
and with TAP tied to VA, the same sample ran. With TAP tied to VA by the lv
device, the next whole sign-off run stopped in the 1 ms supply ramp at
slow_cold, -20 C, 1.08 V, at 0.68 ms, with "timestep too small" in a Q2 unit
of the extracted core, which carries the kit's self-heating. The last form
ties TAP to VB through a second thick-oxide device, which stays off while
the supply ramps with EN. It ran the trim sample, every point of the 1 us and
1 ms start-up benches and the crossing, and was built. In the whole sign-off
run that followed, one trim operating point (fast_hot, 27 C, 1.08 V, sample
9, code 17) stopped in the same way. It solved once the enabled-state nodeset
named the start-up's inverter output at 0 V, as the benches' nodesets now do,
and the other eight samples gave the same levels and codes as before, with
tempco figures within 0.001 ppm/C. The next whole run stopped at another trim
operating point (fast_hot, 27 C, 1.32 V, sample 8, code 12): the solver met a
NaN on its first steps, in the thermal node of a core npn, and no gmin,
source or transient stepping recovered. The previous start-up form, run on
the same point, also needed gmin stepping for every op, so the trim bench's
ops were fragile before this change. Small changes of the nodeset (one node
fewer, or the start-up's idle branches named as well) each solved it, at
585.236 mV. The trim bench now solves an analysis that fails from its first
nodeset again from a second one that names those branches too, in a second
ngspice process with the same seed, and shows that both draw the same
mismatch by solving one op of the first process again; the notes list each
such analysis. On that sample the op of code 12 and both 1.32 V temperature
sweeps failed from the first start and solved from the second. The failures
of the start-up forms are solver failures on this netlist and were not traced
further, so the choice rests on these runs and on the whole sign-off run.

With the built circuit the re-enable bench met every point at slow_cold,
100 C, 1.08 V (at most 1.912 us). The whole sign-off run gives the figures
at every corner (datasheet). A low-power copy of the bench, outside CI, took
at most 1.87 us over 20 ns, 300 ns, 1 and 10 us off at the three corners,
-20 and 100 C, 1.08 and 1.32 V. The 1 ms supply-ramp peaks at slow_cold,
-20 C stayed at 201 and 152 mV.

TAP had also sat charged in the powered-down operating point at tt and
27 C, so the first fast-mode wake-up there became 54 ns faster (1.334 to
1.279 us). The model's delay counts the sink alone, so the model's wake-up
error at tt grew from 9.2 to 13.9 % against 15 % (model bench, single runs).
The amplifier now helps the sink from the first nanoseconds instead of
working against it, so at slow_cold, 1.32 V the first wake-up overshoots by up
to 4.1 mV and settles from above (1.51 us at 100 C against 1.18 us before),
and at the crossing of ss MOS with bcs passives the wake-up peaks rose from
53.0 and 54.0 to 56.3 and 57.2 mV at -20 C, 1.32 V and from 28.7 and 29.7 to
33.0 and 34.1 mV at 100 C, 1.32 V (fast and low-power mode).
