# Crossings

The three sign-off corners move the passives and the bipolars with the MOS
devices. The typical corner holds all of them at typical, slow_cold holds ss
MOS with the wcs resistor, capacitor and bipolar models, and fast_hot holds ff
MOS with the bcs ones. The specification's ranges also allow the crossings, in
which the passives and bipolars sit at one extreme while the MOS devices sit at
the other. Two corners hold them.

| Corner | MOS | Resistors | Capacitors | Bipolars |
|---|---|---|---|---|
| ss_passive_fast | ss | bcs | bcs | bcs |
| ff_passive_slow | ff | wcs | wcs | wcs |

These corners are not part of the sign-off and CI does not run them. The
figures below are a record of how each block behaves there.

## How they were run

`make crossings` runs each block's shortest bench at both crossing corners, at
-20 and 100 C and at 1.08 and 1.32 V, with one `signoff sim` command per bench
so that a failing bench leaves the others running. For each bench it runs the
following, from the project's root, with its own output folder under
`build/crossings/`.

```
signoff sim signoff/crossings/hawref_crossings.toml BENCH -j 2 --out build/crossings/BENCH \
    --corner ss_passive_fast,ff_passive_slow --at temp=-20,100 --at vdd=1.08,1.32
```

The op and stability benches ran before R2's units were made 0.4 % longer (67.4 um), and every later bench ran with the longer units (67.67 um), which is the design as committed. The change moves VREF at code 16 by about -1.4 mV and was not run again for the first two benches.

The benches are op, stability, wake_fast, wake_lp, startup_1us, mode_change,
powerdown and supply, in that order. Every figure is from the schematic of the
amplifier, bias, start-up and trim blocks, with the core as its extracted
layout. signoff printed "Schematic of hawref_trim, hawref_amp, hawref_bias,
hawref_startup" for every bench, and the simulated netlist holds the core as
extracted by Magic, which netgen matched to its schematic. signoff's row lines
still call each result one "on the schematic".

Each figure is held to the limit of its row in the locked limits or in the
project's own rows, and the tables say whether it meets or misses that limit.
The rows of the supply current (typical corner only) and of the power-down
current (fast_hot only) do not apply at the crossings, so those figures, and
the untrimmed level held to the typical corner's 594 to 606 mV, are a record
against the same numbers. The start-up rows over mismatch ran with their ten
fixed-seed samples at every crossing point as well, because the command leaves
the samples in. Those rows apply at slow_cold alone, so their figures are a
record too.

## Misses

Eleven figures miss their row's limit, all in the wake-up and start-up
benches. Every other figure meets its limit.

| Bench | Figure | Corner | Temperature (C) | Supply (V) | Value | Limit |
|---|---|---|---|---|---|---|
| wake_fast | peak over final | ss_passive_fast | -20 | 1.08 | 45.2 mV | at most 30 mV |
| wake_fast | peak over final | ss_passive_fast | -20 | 1.32 | 71.0 mV | at most 30 mV |
| wake_fast | peak over final | ss_passive_fast | 100 | 1.32 | 35.7 mV | at most 30 mV |
| wake_fast | wake-up time | ff_passive_slow | 100 | 1.08 | 2.015 us | at most 2 us |
| wake_lp | peak over final | ss_passive_fast | -20 | 1.08 | 46.2 mV | at most 30 mV |
| wake_lp | peak over final | ss_passive_fast | -20 | 1.32 | 71.8 mV | at most 30 mV |
| wake_lp | peak over final | ss_passive_fast | 100 | 1.32 | 36.8 mV | at most 30 mV |
| startup_1us | peak over final, fast mode | ss_passive_fast | -20 | 1.08 | 35.9 mV | at most 30 mV |
| startup_1us | peak over final, fast mode | ss_passive_fast | -20 | 1.32 | 58.2 mV | at most 30 mV |
| startup_1us | peak over final, low-power mode | ss_passive_fast | -20 | 1.08 | 37.0 mV | at most 30 mV |
| startup_1us | peak over final, low-power mode | ss_passive_fast | -20 | 1.32 | 59.1 mV | at most 30 mV |

Over the ten mismatch samples the same start-up peaks reach 46.0 and 47.1 mV
at -20 C and 1.08 V and 67.6 and 68.4 mV at -20 C and 1.32 V (fast and
low-power mode). The peak rows carry no samples, so these are a record. Every
start-up error stays within 0.5 % in every sample.

The largest figures of the rows that apply only elsewhere stay within their
numbers. The low-power supply current comes closest, at 24.2 uA against 25 uA
(ss_passive_fast, 100 C, 1.32 V).

## Present core

The tables in this record come from the core at 1:8. After the change to a
1:24 core with 12 um mirror units, one resistor array, a VA boost of three
branch currents and the discharge of VA while disabled, three of the benches
were run again at the same eight points, core extracted, on commit 4a87efa,
with the command below.

```
signoff sim signoff/crossings/hawref_crossings.toml wake_fast wake_lp startup_1us -j 8 \
    --corner ss_passive_fast,ff_passive_slow --at temp=-20,100 --at vdd=1.08,1.32
```

The fast-mode wake-up now meets its limit at every point, at most 1.951 us
(ff_passive_slow, -20 C, 1.08 V) and 1.927 us at 100 C, 1.08 V. Four peaks
still miss, all at ss_passive_fast, -20 C, 1.32 V.

| Bench | Figure | Value | Limit |
|---|---|---|---|
| wake_fast | peak over final | 53.0 mV | at most 30 mV |
| wake_lp | peak over final | 54.0 mV | at most 30 mV |
| startup_1us | peak over final, fast mode | 43.8 mV | at most 30 mV |
| startup_1us | peak over final, low-power mode | 44.6 mV | at most 30 mV |

The peaks at 100 C, 1.32 V were 28.7 and 29.7 mV. Every start-up error stays
within 0.5 % over the ten mismatch samples, at most 0.353 %. The other five
benches were not run on the present core.

Since then the start-up also empties VB and TAP while EN is low, and the
amplifier no longer starts against the sink. The same command with
`--samples 0` ran again on the wake-up benches with that start-up, and the
start-up bench, whose EN follows the supply, was run once more as well. The
fast-mode wake-up still meets its limit everywhere, at most 1.948 us
(ff_passive_slow, -20 C, 1.08 V). Six peaks miss, all at ss_passive_fast and
1.32 V.

| Bench | Figure | Temperature (C) | Value | Limit |
|---|---|---|---|---|
| wake_fast | peak over final | -20 | 56.3 mV | at most 30 mV |
| wake_lp | peak over final | -20 | 57.2 mV | at most 30 mV |
| wake_fast | peak over final | 100 | 33.0 mV | at most 30 mV |
| wake_lp | peak over final | 100 | 34.1 mV | at most 30 mV |
| startup_1us | peak over final, fast mode | -20 | 43.8 mV | at most 30 mV |
| startup_1us | peak over final, low-power mode | -20 | 44.6 mV | at most 30 mV |

## Likely causes

These causes were not simulated separately. They follow from the start-up
circuit and from where the misses fall.

The overshoot appears only at ss_passive_fast, most at -20 C and at 1.32 V. The
start-up releases its sink on VG when the replica of the core current, flowing
in rhigh and rppd in series, lifts the gate of an nmos past its threshold. The
ratio of that stop to the final current was set over the sign-off corners,
where ss MOS always comes with wcs resistors. With ss MOS and bcs resistors the
threshold is high while rhigh is low, so the stop most likely lands above the
final current and the sink pulls VG past the operating point before it lets
go. The threshold is highest at cold, and the sink is strongest at the high
supply, which fits the largest peaks at -20 C and 1.32 V.

The one slow wake-up is at ff_passive_slow, 100 C and 1.08 V, about 15 ns over
the limit. At this corner every wake-up and start-up comes in from below. The
low threshold with a high rhigh most likely releases the sink early, so VREF
covers the last part of its rise at the loop's own pace, against the wcs MIM
capacitors on VG and on the amplifier's input.

## Results

Each table gives every figure of its bench at every point. "Meets" and
"misses" refer to the limit of the figure's row, and "(record)" marks a row
that applies at another corner.

### Operating point

The VREF column is held to the 570 to 630 mV of every corner. As a record
against the typical corner's 594 to 606 mV, all eight values meet that range
too. The other figures have no row, and the line regulation is reported
without a limit.

| Corner | Temperature (C) | Supply (V) | VREF fast (mV) | VREF low-power (mV) | VA (mV) | VG (mV) | Line regulation (mV/V) |
|---|---|---|---|---|---|---|---|
| ss_passive_fast | -20 | 1.08 | 598.76, meets | 597.95 | 693.2 | 504.29 | -4.9379 |
| ss_passive_fast | -20 | 1.32 | 597.57, meets | 597.05 | 693.15 | 744.92 | -4.9378 |
| ss_passive_fast | 100 | 1.08 | 596.19, meets | 595.46 | 516.79 | 540.72 | 0.97777 |
| ss_passive_fast | 100 | 1.32 | 596.42, meets | 595.79 | 516.78 | 781.13 | 0.97806 |
| ff_passive_slow | -20 | 1.08 | 602.25, meets | 601.29 | 700.53 | 619.3 | -4.0216 |
| ff_passive_slow | -20 | 1.32 | 601.29, meets | 600.41 | 700.51 | 859.85 | -4.0218 |
| ff_passive_slow | 100 | 1.08 | 601.71, meets | 600.94 | 527.7 | 664.02 | 1.2843 |
| ff_passive_slow | 100 | 1.32 | 602.01, meets | 601.38 | 527.71 | 904.38 | 1.2835 |

### Loop stability

Fast mode. The phase margin is the lowest of trim codes 0, 16 and 31, and the
unity-gain frequency and DC gain are those of code 16.

| Corner | Temperature (C) | Supply (V) | Phase margin (deg) | UGF (MHz) | DC gain (dB) | Code 0 (deg / MHz) | Code 16 (deg / MHz) | Code 31 (deg / MHz) |
|---|---|---|---|---|---|---|---|---|
| ss_passive_fast | -20 | 1.08 | 57.95, meets | 0.9254 | 68.19 | 57.95 / 0.9706 | 59.33 / 0.9254 | 60.8 / 0.8931 |
| ss_passive_fast | -20 | 1.32 | 57.4, meets | 0.9697 | 70.42 | 57.4 / 1.016 | 58.8 / 0.9697 | 60.25 / 0.9376 |
| ss_passive_fast | 100 | 1.08 | 63.57, meets | 0.5612 | 63.35 | 63.57 / 0.5628 | 64.04 / 0.5612 | 64.65 / 0.5605 |
| ss_passive_fast | 100 | 1.32 | 62.98, meets | 0.5815 | 65.41 | 62.98 / 0.5824 | 63.44 / 0.5815 | 64.02 / 0.5816 |
| ff_passive_slow | -20 | 1.08 | 56.75, meets | 0.9509 | 67.1 | 56.75 / 1.006 | 58.36 / 0.9509 | 59.92 / 0.9144 |
| ff_passive_slow | -20 | 1.32 | 56.07, meets | 0.9892 | 68.6 | 56.07 / 1.046 | 57.78 / 0.9892 | 59.3 / 0.9515 |
| ff_passive_slow | 100 | 1.08 | 64.24, meets | 0.6563 | 60.98 | 64.24 / 0.6756 | 64.91 / 0.6563 | 65.73 / 0.644 |
| ff_passive_slow | 100 | 1.32 | 63.65, meets | 0.6773 | 61.74 | 63.65 / 0.697 | 64.31 / 0.6773 | 65.12 / 0.6651 |

Low-power mode, in the same form.

| Corner | Temperature (C) | Supply (V) | Phase margin (deg) | UGF (MHz) | DC gain (dB) | Code 0 (deg / MHz) | Code 16 (deg / MHz) | Code 31 (deg / MHz) |
|---|---|---|---|---|---|---|---|---|
| ss_passive_fast | -20 | 1.08 | 80.52, meets | 0.1426 | 63.87 | 80.52 / 0.1488 | 81.12 / 0.1426 | 81.65 / 0.1381 |
| ss_passive_fast | -20 | 1.32 | 80.29, meets | 0.1464 | 64.84 | 80.29 / 0.1527 | 80.88 / 0.1464 | 81.44 / 0.1419 |
| ss_passive_fast | 100 | 1.08 | 81.15, meets | 0.1117 | 59.46 | 81.15 / 0.1138 | 81.61 / 0.1117 | 82.01 / 0.1103 |
| ss_passive_fast | 100 | 1.32 | 80.91, meets | 0.1146 | 60.56 | 80.91 / 0.1167 | 81.38 / 0.1146 | 81.79 / 0.1133 |
| ff_passive_slow | -20 | 1.08 | 80.56, meets | 0.1433 | 56.33 | 80.56 / 0.1503 | 81.06 / 0.1433 | 81.56 / 0.1383 |
| ff_passive_slow | -20 | 1.32 | 80.32, meets | 0.147 | 56.86 | 80.32 / 0.154 | 80.83 / 0.147 | 81.35 / 0.1419 |
| ff_passive_slow | 100 | 1.08 | 79.16, meets | 0.2455 | 54.19 | 79.16 / 0.2615 | 79.74 / 0.2455 | 80.36 / 0.2335 |
| ff_passive_slow | 100 | 1.32 | 78.85, meets | 0.2526 | 54.74 | 78.85 / 0.269 | 79.45 / 0.2526 | 80.07 / 0.2404 |

### Wake-up, fast mode

| Corner | Temperature (C) | Supply (V) | Final VREF (mV) | Wake-up time (us) | Peak over final (mV) |
|---|---|---|---|---|---|
| ss_passive_fast | -20 | 1.08 | 597.18 | 1.3237, meets | 45.238, **misses** |
| ss_passive_fast | -20 | 1.32 | 595.99 | 1.2497, meets | 71.012, **misses** |
| ss_passive_fast | 100 | 1.08 | 594.99 | 1.3569, meets | 0.09, meets |
| ss_passive_fast | 100 | 1.32 | 595.22 | 1.1849, meets | 35.694, **misses** |
| ff_passive_slow | -20 | 1.08 | 600.66 | 1.9194, meets | 0, meets |
| ff_passive_slow | -20 | 1.32 | 599.69 | 1.7576, meets | 0, meets |
| ff_passive_slow | 100 | 1.08 | 600.49 | 2.0148, **misses** | 0, meets |
| ff_passive_slow | 100 | 1.32 | 600.79 | 1.8553, meets | 0, meets |

### Wake-up, low-power mode

| Corner | Temperature (C) | Supply (V) | Final VREF (mV) | Wake-up time (us) | Peak over final (mV) |
|---|---|---|---|---|---|
| ss_passive_fast | -20 | 1.08 | 596.38 | 1.3753, meets | 46.21, **misses** |
| ss_passive_fast | -20 | 1.32 | 595.46 | 1.3016, meets | 71.77, **misses** |
| ss_passive_fast | 100 | 1.08 | 594.26 | 1.3121, meets | 0.771, meets |
| ss_passive_fast | 100 | 1.32 | 594.59 | 1.213, meets | 36.812, **misses** |
| ff_passive_slow | -20 | 1.08 | 599.7 | 1.8497, meets | 0.884, meets |
| ff_passive_slow | -20 | 1.32 | 598.81 | 1.6947, meets | 0.822, meets |
| ff_passive_slow | 100 | 1.08 | 599.73 | 1.96, meets | 0.702, meets |
| ff_passive_slow | 100 | 1.32 | 600.15 | 1.8067, meets | 0.581, meets |

### Start-up under a 1 us supply ramp

The error is taken 2 us after the ramp in fast mode and 25 us after it in
low-power mode, against the enabled operating point at full supply. Fast mode
comes first.

| Corner | Temperature (C) | Supply (V) | VREF at end (mV) | Error (%) | VREF peak (mV) | Peak over final (mV) |
|---|---|---|---|---|---|---|
| ss_passive_fast | -20 | 1.08 | 597.21 | 0.005879, meets | 633.10 | 35.921, **misses** |
| ss_passive_fast | -20 | 1.32 | 596.01 | 0.0040782, meets | 654.15 | 58.161, **misses** |
| ss_passive_fast | 100 | 1.08 | 595.00 | 0.0014072, meets | 595.04 | 0.044473, meets |
| ss_passive_fast | 100 | 1.32 | 595.22 | 0.00083041, meets | 611.35 | 16.131, meets |
| ff_passive_slow | -20 | 1.08 | 599.67 | 0.1652, meets | 600.03 | 0, meets |
| ff_passive_slow | -20 | 1.32 | 599.20 | 0.081684, meets | 599.36 | 0, meets |
| ff_passive_slow | 100 | 1.08 | 599.01 | 0.24606, meets | 599.46 | 0, meets |
| ff_passive_slow | 100 | 1.32 | 600.16 | 0.10451, meets | 600.37 | 0, meets |

Low-power mode.

| Corner | Temperature (C) | Supply (V) | VREF at end (mV) | Error (%) | VREF peak (mV) | Peak over final (mV) |
|---|---|---|---|---|---|---|
| ss_passive_fast | -20 | 1.08 | 595.50 | 0.14753, meets | 633.38 | 37.007, **misses** |
| ss_passive_fast | -20 | 1.32 | 594.56 | 0.15217, meets | 654.53 | 59.063, **misses** |
| ss_passive_fast | 100 | 1.08 | 593.51 | 0.12664, meets | 594.99 | 0.73164, meets |
| ss_passive_fast | 100 | 1.32 | 593.85 | 0.12383, meets | 612.17 | 17.576, meets |
| ff_passive_slow | -20 | 1.08 | 599.26 | 0.073482, meets | 600.58 | 0.88303, meets |
| ff_passive_slow | -20 | 1.32 | 598.21 | 0.10013, meets | 599.63 | 0.8221, meets |
| ff_passive_slow | 100 | 1.08 | 599.51 | 0.035832, meets | 600.43 | 0.70211, meets |
| ff_passive_slow | 100 | 1.32 | 599.86 | 0.048516, meets | 600.74 | 0.58113, meets |

The next table gives the least and greatest figure over ten fixed-seed
mismatch samples at each point. The error figures are a record against the
mismatch rows of slow_cold, and the peaks a record against the peak rows.

| Corner | Temperature (C) | Supply (V) | Error fast (%) | Peak fast (mV) | Error low-power (%) | Peak low-power (mV) |
|---|---|---|---|---|---|---|
| ss_passive_fast | -20 | 1.08 | 0.0041455 to 0.0081584, meets (record) | 21.897 to 45.957, **misses** (record) | 0.13175 to 0.15729, meets (record) | 23.193 to 47.145, **misses** (record) |
| ss_passive_fast | -20 | 1.32 | 0.0033594 to 0.0049137, meets (record) | 43.903 to 67.57, **misses** (record) | 0.13886 to 0.1614, meets (record) | 44.894 to 68.441, **misses** (record) |
| ss_passive_fast | 100 | 1.08 | 0.0003283 to 0.004951, meets (record) | 0.0049354 to 0.056406, meets (record) | 0.11622 to 0.14189, meets (record) | 0.55662 to 0.9723, meets (record) |
| ss_passive_fast | 100 | 1.32 | 0.00031228 to 0.0030051, meets (record) | 4.2266 to 25.696, meets (record) | 0.11247 to 0.14013, meets (record) | 5.4786 to 27.269, meets (record) |
| ff_passive_slow | -20 | 1.08 | 0.12614 to 0.20646, meets (record) | 0 to 0, meets (record) | 0.062679 to 0.092995, meets (record) | 0.78578 to 1.0474, meets (record) |
| ff_passive_slow | -20 | 1.32 | 0.063294 to 0.098746, meets (record) | 0 to 0, meets (record) | 0.087371 to 0.12359, meets (record) | 0.73384 to 0.97425, meets (record) |
| ff_passive_slow | 100 | 1.08 | 0.22502 to 0.28923, meets (record) | 0 to 0, meets (record) | 0.019446 to 0.05673, meets (record) | 0.4395 to 0.9162, meets (record) |
| ff_passive_slow | 100 | 1.32 | 0.096196 to 0.11854, meets (record) | 0 to 0, meets (record) | 0.03363 to 0.071589, meets (record) | 0.32212 to 0.76998, meets (record) |

### Mode change with EN high

A return time of 0 us means that VREF stayed inside the 0.5 % band.

| Corner | Temperature (C) | Supply (V) | VREF fast (mV) | VREF low-power (mV) | Disturbance to low-power (mV) | Disturbance to fast (mV) | Back to low-power (us) | Back to fast (us) |
|---|---|---|---|---|---|---|---|---|
| ss_passive_fast | -20 | 1.08 | 597.18 | 596.38 | 0.9082, meets | 1.428, meets | 0, meets | 0, meets |
| ss_passive_fast | -20 | 1.32 | 595.99 | 595.46 | 0.9064, meets | 1.7815, meets | 0, meets | 0, meets |
| ss_passive_fast | 100 | 1.08 | 594.99 | 594.26 | 0.8325, meets | 1.0912, meets | 0, meets | 0, meets |
| ss_passive_fast | 100 | 1.32 | 595.22 | 594.59 | 0.8414, meets | 1.2274, meets | 0, meets | 0, meets |
| ff_passive_slow | -20 | 1.08 | 600.66 | 599.7 | 1.3021, meets | 1.0087, meets | 0, meets | 0, meets |
| ff_passive_slow | -20 | 1.32 | 599.69 | 598.81 | 1.2946, meets | 1.1418, meets | 0, meets | 0, meets |
| ff_passive_slow | 100 | 1.08 | 600.49 | 599.73 | 0.7599, meets | 0.782, meets | 0, meets | 0, meets |
| ff_passive_slow | 100 | 1.32 | 600.79 | 600.15 | 0.6314, meets | 0.6601, meets | 0, meets | 0, meets |

### Power-down current

The bench also prints the same current in amperes as idd_pd.

| Corner | Temperature (C) | Supply (V) | FAST | Power-down current (nA) |
|---|---|---|---|---|
| ss_passive_fast | -20 | 1.08 | 0 | 0.15723, meets (record) |
| ss_passive_fast | -20 | 1.32 | 0 | 0.4061, meets (record) |
| ss_passive_fast | 100 | 1.08 | 0 | 3.639, meets (record) |
| ss_passive_fast | 100 | 1.32 | 0 | 4.8806, meets (record) |
| ss_passive_fast | -20 | 1.08 | 1 | 0.15925, meets (record) |
| ss_passive_fast | -20 | 1.32 | 1 | 0.40549, meets (record) |
| ss_passive_fast | 100 | 1.08 | 1 | 3.6396, meets (record) |
| ss_passive_fast | 100 | 1.32 | 1 | 4.8818, meets (record) |
| ff_passive_slow | -20 | 1.08 | 0 | 1.7466, meets (record) |
| ff_passive_slow | -20 | 1.32 | 0 | 4.2626, meets (record) |
| ff_passive_slow | 100 | 1.08 | 0 | 24.688, meets (record) |
| ff_passive_slow | 100 | 1.32 | 0 | 32.522, meets (record) |
| ff_passive_slow | -20 | 1.08 | 1 | 1.7464, meets (record) |
| ff_passive_slow | -20 | 1.32 | 1 | 4.2634, meets (record) |
| ff_passive_slow | 100 | 1.08 | 1 | 24.688, meets (record) |
| ff_passive_slow | 100 | 1.32 | 1 | 32.522, meets (record) |

### Supply current

The bench also prints the same currents in amperes as idd_fast and idd_lp.

| Corner | Temperature (C) | Supply (V) | Fast mode (uA) | Low-power mode (uA) |
|---|---|---|---|---|
| ss_passive_fast | -20 | 1.08 | 30.23, meets (record) | 23.604, meets (record) |
| ss_passive_fast | -20 | 1.32 | 30.308, meets (record) | 23.631, meets (record) |
| ss_passive_fast | 100 | 1.08 | 30.227, meets (record) | 23.968, meets (record) |
| ss_passive_fast | 100 | 1.32 | 30.375, meets (record) | 24.198, meets (record) |
| ff_passive_slow | -20 | 1.08 | 26.259, meets (record) | 19.64, meets (record) |
| ff_passive_slow | -20 | 1.32 | 26.34, meets (record) | 19.672, meets (record) |
| ff_passive_slow | 100 | 1.08 | 27.24, meets (record) | 21.388, meets (record) |
| ff_passive_slow | 100 | 1.32 | 27.394, meets (record) | 21.605, meets (record) |

## Attempts on the start-up stop

The stop of the start-up sink compares an nmos threshold with the replica
current over an rhigh and rppd divider. The threshold follows the MOS corner
while the core current follows the resistors and bipolars, so the two
crossings move the stop apart in opposite directions: it comes at 1.22 of the
final core current at ss_passive_fast (-20 C, 1.32 V) and at 0.60 at
ff_passive_slow (100 C, 1.08 V). Three changes were recorded, each on a copy
of the start-up cell, with the core extracted.

Every change in the table below was run in the fast-mode wake-up deck of the
sign-off (`wake_fast`) with only the start-up cell replaced, and
the wake-up time was taken as the bench takes it, the last time outside 0.5 %
of the enabled operating point. The stop is the core current, as a fraction
of its final value, where the sink has fallen to half its peak.

| Change | Stop, slow_cold 100 C 1.08 V | Stop, ss_passive_fast -20 C 1.32 V | Wake-up, slow_cold 100 C 1.08 V | Wake-up, ff_passive_slow 100 C 1.08 V | Peak, ss_passive_fast -20 C 1.32 V |
|---|---|---|---|---|---|
| as committed | 0.81 | 1.22 | 1.846 us | 2.017 us | 69.8 mV |
| 1: npn stop, replica 8 um, divider rhigh 32.5 um and rppd 125 um | 0.81 | 1.12 | 1.975 us | 1.939 us | 21.8 mV |
| 2: as 1, with 40 um of rppd in the npn's emitter | 0.85 | 1.19 | 1.904 us | 1.888 us | 50.2 mV |
| 2: as 1, with 100 um of rppd in the npn's emitter | 0.91 | 1.29 | 1.832 us | 1.848 us | 95.9 mV |
| as 1, boosts on VA and VB ended by the stop | 0.81 | 1.11 | not settled in 3.2 us | 2.098 us | 5.9 mV |
| as 1, a weak sink kept on until the detector releases | 0.82 | 1.12 | 1.876 us | 1.872 us | 193.9 mV |
| as 1, sink gate clamped by an npn diode, sink 5 um, divider 17 % longer | 0.81 | 1.12 | 1.803 us | 1.781 us | 23.9 mV |
| 3: as 1, sink gate clamped by an nmos diode that the sink mirrors twenty times, divider rhigh 38 um and rppd 145 um | 0.79 | 1.07 | 1.828 us | 1.834 us | 13.4 mV |

The npn follows the core's bipolars, which removes the MOS corner from the
stop, but rhigh, which takes out the VBE's fall with temperature, spreads by
25 % over the resistor corners against 10 % for the core's rppd. The stop
therefore still spans about 1.38 to 1 over the corners, temperatures and
supplies, and the emitter resistor of attempt 2 moves the whole span without
narrowing it. Ending the boosts at the stop leaves VA behind the current, so
the detector releases late and the amplifier sees a low VA. The npn-clamped
sink failed its operating point at fast_hot, 100 C, 1.08 V.

Attempt 3 met both crossings in the fast-mode wake-up runs at all 35 points
of the three corners and the crossings (at most 1.834 us and 13.4 mV). A
scratch run of the whole sign-off (`signoff run signoff/hawref.toml` on a
copy of the project with that start-up) met every row that the committed
design meets except one: model_wake rose to 18.4 % at slow_cold against 15 %,
because the transistors' wake-up at slow_cold, -20 C, 1.08 V grew from 1.40
to 1.72 us while the model, whose delay is set by the larger sink, gave
1.40 us. The stop at slow_cold lies at 0.79 to 0.96 of the final current and
the amplifier finishes the rest slowly, which the model's single loop time
constant does not describe. An independent review of attempt 3 found a 17.7
mV peak at ss_passive_fast, -20 C, 1.32 V on the schematic core and 26 mV on
a re-enable after 60 ns, so its peak margin is smaller than the runs above
show.

None of the three attempts was built. The two crossings stay listed in
`signoff/pending` with the committed design's figures, which are the best
figures of a design that also meets every sign-off row.
