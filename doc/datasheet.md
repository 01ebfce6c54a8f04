# hawref datasheet

hawref is a trimmed 600 mV bandgap reference for IHP SG13G2. It runs from the
1.2 V core supply, powers down between bursts and settles to 0.5 % of its
final value within 2 us of enable into 5 pF. A current-mode (Banba) core with
a 1:24 npn13G2 pair sets a PTAT and a CTAT current, a single-stage folded-cascode
amplifier closes the loop through the mirror gate VG, and an output mirror
drives the load resistor R4. FAST selects fast mode for burst wake-up or
low-power mode for long idle periods and changes only the amplifier and bias
currents. A static 5-bit code on the PTAT resistor sets level and slope
together at one temperature.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | 1.08 to 1.32 V |
| VSS | supply | ground and substrate |
| EN | input | high: on. Low: every branch off, VREF falls to VSS through R4 |
| FAST | input | high: fast mode. Low: low-power mode |
| TRIM4..TRIM0 | input | static trim code, TRIM4 the MSB. VREF rises with the code |
| VREF | output | 600 mV into up to 5 pF, no DC load |

The inputs are static CMOS levels referred to VDD and VSS.

## Operating conditions

| Quantity | Range |
|---|---|
| Supply VDD | 1.08 to 1.32 V |
| Temperature | -20 to 100 C |
| Load on VREF | up to 5 pF, no DC load |
| Input edges on EN and FAST | driven through 1 kOhm in the testbenches |

## Characteristics

Figures are signoff's summary of the sign-off run of commit 32ee4a8
(`signoff run signoff/hawref.toml` inside `.ci/run` on a fresh clone), with
the core as its extracted layout and the other four blocks as schematic with
estimated wire loads. The worst value and its place are given with the range
over every point of the row. The corners are tt, slow_cold (ss, wcs passives
and bipolars) and fast_hot (ff, bcs), each over -20, 27 and 100 C and 1.08,
1.2 and 1.32 V where the row asks for it, with ten fixed-seed mismatch samples
for the trimmed rows. The two model rows give figures of the Verilog-A model,
with its parameters taken from block simulations of the extracted core at the
same corner. No schematic run of every bench was made for this design.

| Row | Limit | Worst | Where | Range |
|---|---|---|---|---|
| VREF, fast mode, trim code 16, typical corner, 1.2 V, 27 C | 594 to 606 mV | 600.2 mV | tt | 600.2 to 600.2 mV |
| VREF, fast mode, trim code 16, every corner over -20..100 C and 1.08..1.32 V | 570 to 630 mV | 604.6 mV | slow_cold temp=100 vdd=1.32 | 597.4 to 604.6 mV |
| VREF untrimmed (code 16) at 27 C and 1.2 V: spread over corners and mismatch, reported | no limit | 603.9 mV | tt temp=27 vdd=1.08 sample 1 | 593.3 to 608.1 mV |
| VREF after trim, fast mode, 27 C, 1.08..1.32 V, every corner and mismatch sample | 596 to 604 mV | 601.1 mV | slow_cold temp=27 vdd=1.08 sample 8 | 599 to 601.1 mV |
| VREF after the same trim, low-power mode, 27 C, 1.08..1.32 V, every corner and mismatch sample | 596 to 604 mV | 597.2 mV | fast_hot temp=27 vdd=1.32 sample 9 | 597.2 to 600.4 mV |
| Box-method tempco after trim, fast mode, -20..100 C, at each supply | at most 60 ppm/C | 51.31 ppm/C | tt temp=27 vdd=1.32 sample 10 | 4.016 to 51.31 ppm/C |
| Box-method tempco after trim, low-power mode, -20..100 C, at each supply | at most 60 ppm/C | 52.17 ppm/C | fast_hot temp=27 vdd=1.32 sample 10 | 2.022 to 52.17 ppm/C |
| Stretch: box-method tempco after trim, fast mode | at most 30 ppm/C | 51.31 ppm/C, missed | tt temp=27 vdd=1.32 sample 10 | 4.016 to 51.31 ppm/C |
| Stretch: box-method tempco after trim, low-power mode | at most 30 ppm/C | 52.17 ppm/C, missed | fast_hot temp=27 vdd=1.32 sample 10 | 2.022 to 52.17 ppm/C |
| Fast-mode wake-up, EN rising to VREF within 0.5 % of final, 5 pF load | at most 2 us | 1.876 us | slow_cold temp=100 vdd=1.08 | 0.8873 to 1.876 us |
| Low-power wake-up, EN rising to VREF within 0.5 % of final, 5 pF load | at most 25 us | 1.839 us | slow_cold temp=100 vdd=1.08 | 0.8701 to 1.839 us |
| Supply current, fast mode, typical, 1.2 V, 27 C | at most 50 uA | 28.01 uA | tt | 28.01 to 28.01 uA |
| Supply current, low-power mode, typical, 1.2 V, 27 C | at most 25 uA | 21.5 uA | tt | 21.5 to 21.5 uA |
| Power-down supply current (EN low), fast corner, 1.32 V, 100 C, FAST pin low and high | at most 100 nA | 29.24 nA | fast_hot fast=1 | 29.24 to 29.24 nA |
| Loop phase margin, fast mode | at least 50 deg | 50.94 deg | fast_hot temp=-20 vdd=1.32 | 50.94 to 62.76 deg |
| Loop phase margin, low-power mode | at least 50 deg | 77.93 deg | fast_hot temp=100 vdd=1.32 | 77.93 to 81.55 deg |
| Start-up, fast mode, supply ramp 1 us with EN high: \|VREF error\| 2 us after the ramp | at most 0.5 % | 0.2121 % | slow_cold temp=100 vdd=1.08 | 0.002829 to 0.2121 % |
| Start-up, low-power mode, supply ramp 1 us with EN high: \|VREF error\| 25 us after the ramp | at most 0.5 % | 0.09294 % | tt temp=-20 vdd=1.32 | 0.009554 to 0.09294 % |
| Start-up, fast mode, supply ramp 1 ms with EN high: \|VREF error\| 2 us after the ramp | at most 0.5 % | 0.0005832 % | slow_cold temp=100 vdd=1.32 | 7.951e-05 to 0.0005832 % |
| Start-up, low-power mode, supply ramp 1 ms with EN high: \|VREF error\| 25 us after the ramp | at most 0.5 % | 0.001622 % | slow_cold temp=100 vdd=1.32 | 0.0001637 to 0.001622 % |
| Start-up, fast mode, 1 us supply ramp, slow and cold at 1.08 V, over mismatch: \|VREF error\| 2 us after the ramp | at most 0.5 % | 0.2158 % | slow_cold temp=-20 vdd=1.08 sample 1 | 0.1511 to 0.2158 % |
| Start-up, low-power mode, 1 us supply ramp, slow and cold at 1.08 V, over mismatch: \|VREF error\| 25 us after the ramp | at most 0.5 % | 0.0631 % | slow_cold temp=-20 vdd=1.08 sample 1 | 0.04293 to 0.0631 % |
| Verilog-A model's fast-mode wake-up time against the transistors', \|difference\| in % | at most 15 % | 13.92 % | tt | 1.272 to 13.92 % |
| Stretch: PSRR at 100 kHz, fast mode | at least 30 dB | 35.9 dB | slow_cold | 35.9 to 39.31 dB |
| Fast-mode wake-up when EN rises again 20 ns to 10 us after it fell, to within 0.5 % of final, 5 pF load | at most 2 us | 1.912 us | slow_cold off=1u temp=100 vdd=1.08 | 0.7974 to 1.912 us |
| Fast-mode wake-up when EN rises again 20 ns to 10 us after it fell: peak of VREF above its final value | at most 30 mV | 22.81 mV | fast_hot off=20n temp=-20 vdd=1.32 | 0 to 22.81 mV |
| VREF at trim code 2, fast mode, 27 C, 1.2 V: mean plus three sigma over mismatch at most 600 mV | at most 600 mV | 585 mV | slow_cold temp=27 vdd=1.2, 3sigma of 10 samples | 560.1 to 585 mV |
| VREF at trim code 29, fast mode, 27 C, 1.2 V: mean minus three sigma over mismatch at least 600 mV | at least 600 mV | 613.8 mV | fast_hot temp=27 vdd=1.2, 3sigma of 10 samples | 613.8 to 639.9 mV |
| Fast-mode wake-up: peak of VREF above its final value | at most 30 mV | 4.176 mV | slow_cold temp=100 vdd=1.32 | 0 to 4.176 mV |
| Low-power wake-up: peak of VREF above its final value | at most 30 mV | 4.879 mV | slow_cold temp=27 vdd=1.32 | 0.617 to 4.879 mV |
| Start-up, fast mode, 1 us supply ramp: peak of VREF above its final value | at most 30 mV | 0.001247 mV | slow_cold temp=-20 vdd=1.32 | 0 to 0.001247 mV |
| Start-up, low-power mode, 1 us supply ramp: peak of VREF above its final value | at most 30 mV | 1.645 mV | fast_hot temp=27 vdd=1.08 | 0.5344 to 1.645 mV |
| Start-up, fast mode, 1 ms supply ramp: peak of VREF above its final value | at most 30 mV | 201 mV, missed | slow_cold temp=-20 vdd=1.32 | 0.003168 to 201 mV |
| Start-up, low-power mode, 1 ms supply ramp: peak of VREF above its final value | at most 30 mV | 152.3 mV, missed | slow_cold temp=-20 vdd=1.32 | 0 to 152.3 mV |
| Dc line regulation of VREF, fast mode, code 16, 1.08 to 1.32 V | no limit | -3.099 mV/V | tt temp=-20 | -3.444 to 1.188 mV/V |
| FAST falling with EN high: largest \|VREF - low-power final\| after the change, 5 pF load | at most 6 mV | 1.723 mV | fast_hot temp=27 vdd=1.08 | 0.5486 to 1.723 mV |
| FAST rising with EN high: largest \|VREF - fast final\| after the change, 5 pF load | at most 6 mV | 1.756 mV | fast_hot temp=27 vdd=1.08 | 0.8728 to 1.756 mV |
| FAST rising with EN high: VREF back within 0.5 % of the fast final, 5 pF load | at most 2 us | 0 us | tt temp=-20 vdd=1.08 | 0 to 0 us |
| FAST falling with EN high: VREF back within 0.5 % of the low-power final, 5 pF load | at most 25 us | 0 us | tt temp=-20 vdd=1.08 | 0 to 0 us |
| VREF of the Verilog-A model (a model figure), parameters from this corner's block simulations: code 16, fast mode, 27 C, the corner's supply | 570 to 630 mV | 603.7 mV | slow_cold | 597.9 to 603.7 mV |

Over the 90 trim runs of that sign-off run the chosen code lay between 12
and 19, and VREF in low-power mode sat 0.51 to 1.86 mV below fast mode.

## Model

`model/hawref.va` is a Verilog-A model of the whole reference, compiled by
OpenVAF (`make model` writes `build/model/hawref.osdi`). Its pins are those of
the transistor-level top cell, so a testbench can put it in the same place.
VREF is the sum of a PTAT and a CTAT part with a small curvature, a trim term
that scales the PTAT part, a supply coefficient and a low-power shift. The
wake-up is a delay, then the closed loop as one time constant, then R4 with
the load. The supply reaches VREF through the loop's open-loop gain above its
crossover and through a small capacitance.

The model bench (`benches/model.py`, bench `model`) takes every parameter
from block simulations of the transistor circuit at the corner in force, with
the core extracted: a temperature sweep and operating points at five codes,
both supply ends and both modes for the level, the loop gain for the loop's
time constant and crossover, the charge on VG and the start-up's sink current
for the delay, and output-impedance and supply-gain runs away from 100 kHz.
No parameter is taken from the wake-up that the model is then compared on.

| Parameter at tt, 27 C, 1.2 V | Value |
|---|---|
| PTAT and CTAT coefficients | +0.800 and -0.791 mV/K |
| Trim step | 2.001 mV |
| Supply coefficient | -0.99 mV/V |
| Low-power shift | -1.10 mV |
| Delay after EN, fast and low-power mode | 188 and 187 ns |
| Loop time constant, fast and low-power mode | 124 ns and 1.31 us |
| Loop crossover, fast and low-power mode | 659 kHz and 103 kHz |
| Output resistance | 39.2 kOhm |

The model's fast-mode wake-up agrees with the transistors within 13.9 % at
tt, 27 C, 1.2 V (model 1.457 us, transistors 1.279 us), 1.3 % at slow_cold and
2.8 % at fast_hot (model bench in the sign-off run above), against the
specification's 15 %. It is slow at tt because its delay counts only the
start-up sink's charge on VG, and neither the boost that charges VA at the
same time nor the amplifier, which drives VG down with the sink from the
first nanoseconds. Its low-power wake-up is not compared.

Records through the model, outside CI (`make model-trim`, `make model-psrr`):

| Corner | VREF, code 0 to 31, 27 C | Mean step | Step range, 27 C | Largest step, -20 to 100 C | Monotonic | Box tempco, code 16 |
|---|---|---|---|---|---|---|
| tt | 568.2 to 630.2 mV | 2.001 mV | 2.001 to 2.002 mV | 2.488 mV at 100 C | at every temperature | 12.7 ppm/C |
| slow_cold | 571.8 to 633.2 mV | 1.983 mV | 1.976 to 1.991 mV | 2.475 mV at 100 C | at every temperature | 29.2 ppm/C |
| fast_hot | 565.7 to 628.4 mV | 2.023 mV | 2.013 to 2.033 mV | 2.527 mV at 100 C | at every temperature | 4.9 ppm/C |

The model's ladder is a line with a small bow, so this record shows the step's
size and its change with temperature, not the code-by-code irregularity of
the drawn ladder. The box tempco here is the model's at code 16 without
mismatch.

The model's supply rejection at tt is 60.0 dB at 1 kHz, 57.8 dB at 10 kHz,
41.7 dB at 100 kHz, 30.1 dB at 1 MHz and 33.5 dB at 10 MHz. At 100 kHz it is
2.4 dB above the transistors' 39.3 dB (psrr bench, tt). Near the loop's
crossover the transistors dip further, which the model, with the loop as one
pole, does not show. The step record was made with `make model-trim` on
commit 4a87efa, before the start-up last changed, and the PSRR record with
`make model-psrr` on commit 32ee4a8.

![PSRR against frequency](datasheet_psrr.png)

## Trimming

The code is chosen once per part at 27 C and 1.2 V in fast mode. Step through
the 32 codes and keep the one whose VREF lies nearest 600 mV. The ladder's
steps are equal, about 2.0 mV, and VREF rises with the code, so a part lands
within half a step of 600 mV. Because the code changes the PTAT resistor, the
same code also corrects the slope. The untrimmed VREF at code 16 spread from
593.3 to 608.1 mV over the 90 samples of the sign-off run (all three corners,
1.08 to 1.32 V), and codes 2 and 29 reach beyond that spread by at least three
sigma at every corner.

Forty mismatch samples of the trim bench at the two points where the
tempco rows came closest to their limit before (`make tempco-record`, core
extracted, commit 4a87efa, seeds 1 to 40) gave the box tempco below. "Within
30 ppm/C" counts the samples that meet the stretch row.

| Point | Mode | Samples | Mean | Sigma | Mean + 3 sigma | Worst | Within 30 ppm/C |
|---|---|---|---|---|---|---|---|
| fast_hot, 27 C trim, 1.08 V | fast | 40 | 12.7 ppm/C | 8.0 ppm/C | 36.7 ppm/C | 34.1 ppm/C | 38 of 40 |
| fast_hot, 27 C trim, 1.08 V | low power | 40 | 12.7 ppm/C | 8.0 ppm/C | 36.5 ppm/C | 37.1 ppm/C | 39 of 40 |
| slow_cold, 27 C trim, 1.32 V | fast | 40 | 16.0 ppm/C | 9.4 ppm/C | 44.3 ppm/C | 46.9 ppm/C | 35 of 40 |
| slow_cold, 27 C trim, 1.32 V | low power | 40 | 15.0 ppm/C | 9.6 ppm/C | 43.7 ppm/C | 45.6 ppm/C | 37 of 40 |

These are the figures of seeds 1 to 40. Other draws of the same size have
shown a wider spread at 1.32 V, reaching close to the 60 ppm/C limit, so the
mean plus three sigma of this record is no bound on the spread of parts. The
tempco rows are judged sample by sample.

![trim transfer](datasheet_trim.png)

## Main curves

The curves come from the sign-off run above, core extracted. VREF after
trim over temperature, ten samples at each corner:

![VREF over temperature](datasheet_tempco.png)

Wake-up from EN into 5 pF in both modes, at 27 C and each corner's own supply:

![wake-up](datasheet_wake.png)

Loop gain at code 16, both modes:

![loop gain](datasheet_loop.png)

Supply current:

![supply current](datasheet_supply.png)

## Layout

The core is drawn with the kit's own device cells: the npn13G2 array in
common centroid with a dummy ring, one array of 215 rppd units for R2A, R2B,
R4 and the fixed part of R1 in three rows with every chain's centroid on the
centre unit, and the 32 mirror units in one n-well with MP1 and MP2
cross-coupled in the middle. Its own configuration (`signoff/hawref_core.toml`)
runs DRC, LVS, the core alone at its balance point and the project's own
measurement of the LU.b and wide-metal spacing rules and of the npn13G2
emitter sizes against the schematic.

![core layout](layout.png)

## Known limits

The rows that the design does not meet are listed in `signoff/pending` with
their best figures and are repeated here. The crossings are recorded in
`doc/crossings.md`.

| Item | Figure | Limit | Cause |
|---|---|---|---|
| Peak above final under a 1 ms supply ramp | 201 mV (fast), 152 mV (low power), slow_cold, -20 C | 30 mV | reached while VDD passes 0.87 V, below the operating range, where the core mirror has no headroom and the output mirror still has |
| Wake-up peak at ss MOS with bcs passives and bipolars | 57.2 mV, -20 C, 1.32 V | 30 mV | crossing outside the three corners: the start-up's stop compares an nmos threshold with a resistor current, which the crossing moves apart; three recorded attempts |

At the end of the 1 ms ramp VREF lies within 0.002 % of its final value at
every corner and point.
