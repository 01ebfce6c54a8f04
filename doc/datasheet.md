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

Figures are the worst over the named points. "Extracted" is the sign-off run
of the committed design (`signoff run signoff/hawref.toml` inside `.ci/run`
on a fresh clone) with the core as its extracted layout and the other four
blocks as schematic with estimated wire loads. "Schematic" is the same
benches with every block as schematic (`signoff sim signoff/hawref.toml ...
--schematic`, the same corners, points and seeds), run on an earlier commit
whose circuits differ from these only in their comments. The two model rows give
figures of the Verilog-A model, with its parameters taken from block
simulations of the extracted core at the same corner. The corners are tt, slow_cold (ss, -20 C end) and fast_hot
(ff, 100 C end), each over -20, 27 and 100 C and 1.08, 1.2 and 1.32 V where the
row asks for it, with ten fixed-seed mismatch samples for the trimmed rows.

| Row | Limit | Schematic | Extracted | Where (extracted) |
|---|---|---|---|---|
| VREF, code 16, typical | 594 to 606 mV | 597.7 mV | 597.7 mV | tt, 1.2 V, 27 C |
| VREF, code 16, all corners and points | 570 to 630 mV | 594.7 to 601.0 mV | 594.6 to 601.0 mV | fast_hot, 100 C, 1.08 V (low end) |
| VREF untrimmed, 27 C (reported) | none | 586.3 to 609.2 mV | 583.2 to 617.3 mV | slow_cold, 1.08 V, sample 9 (high end) |
| VREF after trim, fast mode, 27 C | 596 to 604 mV | 598.3 to 601.6 mV | 598.7 to 601.7 mV | tt, 1.08 V, sample 7 |
| VREF after trim, low-power mode, 27 C | 596 to 604 mV | 596.9 to 600.8 mV | 597.5 to 601.0 mV | fast_hot, 1.32 V, sample 2 |
| Box tempco after trim, fast mode | at most 60 ppm/C | 64.8 ppm/C, missed | 66.6 ppm/C, missed | slow_cold, 1.32 V, sample 7 |
| Box tempco after trim, low-power mode | at most 60 ppm/C | 66.1 ppm/C, missed | 67.3 ppm/C, missed | tt, 1.32 V, sample 7 |
| Box tempco, stretch | at most 30 ppm/C | missed | missed, 31 of 90 above | |
| VREF at code 2, mean plus 3 sigma | at most 600 mV | 574.3 mV | 578.0 mV | slow_cold, 1.2 V |
| VREF at code 29, mean minus 3 sigma | at least 600 mV | 615.2 mV | 608.3 mV | fast_hot, 1.2 V |
| Fast-mode wake-up into 5 pF, to 0.5 % | at most 2 us | 1.75 us | 1.85 us | slow_cold, 100 C, 1.08 V |
| Low-power wake-up | at most 25 us | 1.72 us | 1.81 us | slow_cold, 100 C, 1.08 V |
| Wake-up peak above final, fast / low-power | at most 30 mV | 9.9 / 10.1 mV | 5.7 / 6.1 mV | slow_cold, -20 C, 1.32 V |
| Fast-mode wake-up 20, 60 or 150 ns after EN falls (project row) | at most 2 us | not run | 3.31 us, missed | slow_cold, 100 C, 1.32 V, 60 ns off |
| Peak above final of that wake-up (project row) | at most 30 mV | not run | 18.6 mV | slow_cold, -20 C, 1.32 V, 60 ns off |
| Supply current, fast mode | at most 50 uA | 27.9 uA | 27.9 uA | tt, 1.2 V, 27 C |
| Supply current, low-power mode | at most 25 uA | 21.4 uA | 21.4 uA | tt, 1.2 V, 27 C |
| Power-down current | at most 100 nA | 30.5 nA | 30.0 nA | fast_hot, 1.32 V, 100 C |
| Phase margin, fast mode, codes 0, 16, 31 | at least 50 deg | 56.8 deg | 55.3 deg | fast_hot, -20 C, 1.32 V |
| Phase margin, low-power mode | at least 50 deg | 78.7 deg | 78.9 deg | fast_hot, 100 C, 1.32 V |
| Start-up error, 1 us ramp, fast / low-power | at most 0.5 % | 0.065 / 0.155 % | 0.165 / 0.156 % | slow_cold, 100 C, 1.08 V / tt, 27 C, 1.08 V |
| Start-up error, 1 ms ramp, fast / low-power | at most 0.5 % | 0.0048 / 0.0014 % | 0.0005 / 0.0014 % | slow_cold, 100 C, 1.32 V |
| Start-up, 1 us ramp, slow_cold, -20 C, 1.08 V, 10 samples, fast / low-power | at most 0.5 % | 0.033 / 0.097 % | 0.075 / 0.103 % | samples 9 and 5 |
| Start-up peak above final, 1 us ramp, fast / low-power | at most 30 mV | 2.5 / 3.3 mV | 0 / 1.1 mV | fast_hot, 27 C, 1.08 V |
| Start-up peak above final, 1 ms ramp, fast / low-power | at most 30 mV | 237 / 191 mV, missed | 237 / 191 mV, missed | slow_cold, -20 C, 1.32 V |
| Mode change, disturbance to low power / to fast | at most 6 mV | 1.67 / 1.45 mV | 1.68 / 1.45 mV | fast_hot, -20 C, 1.08 V / slow_cold, -20 C, 1.32 V |
| Mode change, time outside 0.5 % | at most 2 / 25 us | 0 / 0 us | 0 / 0 us | every point |
| PSRR at 100 kHz, fast mode (stretch) | at least 30 dB | 33.9 dB | 34.9 dB | slow_cold |
| Line regulation (reported) | none | -4.55 to 1.23 mV/V | -4.55 to 1.18 mV/V | |
| Model wake-up against transistors, fast mode | within 15 % | | 8.9 % (model 1.263 us, transistors 1.386 us) | fast_hot, 100 C, 1.32 V |
| Model VREF, code 16, 27 C (project row) | 570 to 630 mV | | 595.7 to 600.9 mV | every corner |

Over the 90 trim runs of the extracted sign-off run the chosen code lay
between 11 and 22, and VREF in low-power mode sat 0.48 to 1.45 mV below fast
mode.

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
| PTAT and CTAT coefficients | +0.792 and -0.794 mV/K |
| Trim step | 2.997 mV |
| Supply coefficient | -1.46 mV/V |
| Low-power shift | -0.86 mV |
| Delay after EN, fast and low-power mode | 134 ns |
| Loop time constant, fast and low-power mode | 112 ns and 1.15 us |
| Loop crossover, fast and low-power mode | 762 kHz and 117 kHz |
| Output resistance | 39.1 kOhm |

The model's fast-mode wake-up agrees with the transistors within 2.4 % at tt,
27 C, 8.5 % at slow_cold, -20 C, 1.08 V and 8.9 % at fast_hot, 100 C, 1.32 V
(model bench, `signoff sim signoff/hawref.toml model`). It is slow at
slow_cold and fast at fast_hot because it has no term for the dip in current
after the start-up releases. Its low-power wake-up is not compared.

Records through the model, outside CI (`make model-trim`, `make model-psrr`):

| Corner | VREF, code 0 to 31, 27 C | Mean step | Step range, 27 C | Largest step, -20 to 100 C | Monotonic | Box tempco, code 16 |
|---|---|---|---|---|---|---|
| tt | 549.8 to 642.7 mV | 2.997 mV | 2.989 to 3.006 mV | 3.736 mV at 100 C | at every temperature | 7.7 ppm/C |
| slow_cold | 553.1 to 645.2 mV | 2.971 mV | 2.961 to 2.980 mV | 3.704 mV at 100 C | at every temperature | 10.7 ppm/C |
| fast_hot | 547.7 to 641.6 mV | 3.029 mV | 3.000 to 3.059 mV | 3.803 mV at 100 C | at every temperature | 19.5 ppm/C |

The model's ladder is a line with a small bow, so this record shows the step's
size and its change with temperature, not the code-by-code irregularity of
the drawn ladder. The box tempco here is the model's at code 16 without
mismatch.

The model's supply rejection at tt is 56.7 dB at 1 kHz, 55.4 dB at 10 kHz,
41.2 dB at 100 kHz, 29.2 dB at 1 MHz and 33.8 dB at 10 MHz. At 100 kHz it is
2.3 dB above the transistors' 39.0 dB (psrr bench, tt). Near the loop's
crossover the transistors dip to about 21 dB at 1.3 MHz, which the model,
with the loop as one pole, does not show.

![PSRR against frequency](datasheet_psrr.png)

## Trimming

The code is chosen once per part at 27 C and 1.2 V in fast mode. Step through
the 32 codes and keep the one whose VREF lies nearest 600 mV. The ladder's
steps are equal, about 3.0 mV, and VREF rises with the code, so a part lands
within half a step of 600 mV. Because the code changes the PTAT resistor, the
same code also corrects the slope. The untrimmed VREF at code 16 spread from
583.2 to 617.3 mV over the 90 samples of the extracted sign-off run (all three
corners, 1.08 to 1.32 V), and codes 2 and 29 reach beyond that spread by at
least three sigma at every corner.

![trim transfer](datasheet_trim.png)

## Main curves

VREF after trim over temperature, ten samples at each corner:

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
| Box tempco after trim, ten samples | 66.6 ppm/C (fast), 67.3 ppm/C (low power), one sample at 1.32 V | 60 ppm/C | random slope of about 16 uV/K sigma, mostly the amplifier's offset and the core mirror ratio (estimate from sensitivities) |
| Peak above final under a 1 ms supply ramp | 237 mV (fast), 191 mV (low power), slow_cold, -20 C | 30 mV | reached while VDD passes 0.87 V, below the operating range, where the core mirror has no headroom and the output mirror still has |
| Wake-up peak at ss MOS with bcs passives and bipolars | 71 mV, -20 C, 1.32 V | 30 mV | crossing outside the three corners: the start-up's stop compares an nmos threshold with a resistor current, which the crossing moves apart; three recorded attempts |
| Fast-mode wake-up at ff MOS with wcs passives and bipolars | 2.015 us, 100 C, 1.08 V | 2 us | same crossing cause and attempts |
| Fast-mode wake-up 20 to 150 ns after EN falls (project row) | 3.31 us, slow_cold, 100 C, 1.32 V, 60 ns off | 2 us | VA keeps its charge on the amplifier's input, so the start-up's detector releases at once; a discharge of VA met the row but left operating points of the sign-off unsolved |

At the end of the 1 ms ramp VREF lies within 0.005 % of its final value at
every corner and point.
