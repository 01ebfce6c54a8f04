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
