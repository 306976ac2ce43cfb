# Trim DAC unit current outside its window at four crossings

Each trim DAC unit is now one string of eleven nfet_01v8 at 1.68/17 in series, every gate on NB.
Its code sweep reads 22.08 nA to 27.88 nA at the four process and temperature extremes, inside the
window of 20 nA to 30 nA, and the model bench reads a trimmed drift of 4.47 uV/C against the stretch
row's 5 uV/C.

## Failure

With two strings of five 0.42/18 devices a unit, `make crossings` found the code sweep outside its
unit window at four crossings (19.57 nA at ss, 85 C, 1.62 V and 32.31 nA at ff, -40 C, 1.98 V). Every
other check of the sweep passed.

## Cause

The window's ratio of 1.5 has to hold the unit's temperature spread times its process spread. The
narrow unit tracks gm1 of the input pair closely, so it falls by 1.28 times from -40 C to 85 C, and
at 0.42 um its threshold moves between ss and ff much more than that of the 8 um bias diode it
mirrors, which adds another 1.29 times. Wide devices follow the diode from ss to ff but fall less
with temperature than gm1, which raises the trimmed drift. The drift budget allows Iu / gm1 a
temperature coefficient of at most 0.08 %/C at tt ((5 - 0.84) uV/C over a 5.1 mV correction).

## Unit shapes measured

Block runs of the bias cell and one unit string on NB (an ngspice deck, the unit's drain at the
crossing's X level) gave the unit's spread and the coefficient of Iu / gm1, with gm1 taken from the
model bench at tt (215.2, 186.1 and 168.2 uS). The ratio is the largest over the smallest current at
ss, 85 C, 1.62 V (drain at 1.10 V), ff, -40 C, 1.98 V (1.401 V), ff, 85 C, 1.62 V (1.26 V) and
ss, -40 C, 1.98 V (1.24 V). Sigma is the unit's gm/ID times the kit's 3.356 mV um over the root of its
gate area (5.456 mV um for a unit with nfet_01v8_lvt devices).

| string (top device first) | ratio | Iu / gm1, -40 to 27 C (%/C) | 27 to 85 C (%/C) | sigma (%) |
|---|---|---|---|---|
| two strings of five 0.42/18 (the design before) | 1.649 | +0.028 | +0.027 | 0.41 |
| five 0.45/18 | 1.571 | +0.052 | +0.043 | 0.57 |
| five 0.5/18 | 1.471 | +0.088 | +0.067 | 0.54 |
| five 1.0/18 | 1.365 | +0.086 | +0.070 | 0.40 |
| five 1.26/18 | 1.305 | +0.084 | +0.068 | 0.36 |
| ten 1.68/18 | 1.259 | +0.075 | +0.065 | 0.21 |
| twelve 2.0/18 | 1.238 | +0.073 | +0.064 | 0.18 |
| 0.42/18 on four 1.0/18 | 1.485 | +0.051 | +0.040 | 0.42 |
| 0.42/18 on six 1.68/18 | 1.442 | +0.039 | +0.030 | 0.27 |
| 0.5/18 on seven 1.68/18 | 1.346 | +0.074 | +0.055 | 0.25 |
| five nfet_01v8_lvt 0.42/18 | 2.101 | -0.104 | -0.069 | 0.68 |
| 0.42/18 on four nfet_01v8_lvt 0.42/18 | 1.682 | +0.016 | +0.019 | 0.92 |

Below 1.68 um the coefficient stays above 0.08 %/C, and any 0.42 um device in the string adds
process spread. The series count moves the current but neither the ratio nor the coefficient. Mixed
strings with a 0.5 um top device sit in the 0.42 um to 0.52 um bin, whose coefficient changes fast
with width, so they were not built. Lengths of 20 um and above fail to load in the kit's models.

## Attempt 1: one string of eleven 1.68/17 devices (kept)

Eleven devices at 17 um put the geometric mean of the four extremes near the window's own
(24.5 nA). The unit's gate area rises from 75.6 um^2 to 314 um^2.

| figure | before | attempt 1 | run |
|---|---|---|---|
| unit at ss, 85 C, 1.62 V, X and A at 1.10 V (nA) | 19.57 | 22.08 | code sweep, `run_sweep` and `check_sweep` |
| unit at ff, -40 C, 1.98 V, X and A at 1.401 V (nA) | 32.31 | 27.88 | same |
| unit at ff, 85 C, 1.62 V, X and A at 1.26 V (nA) | 26.62 | 23.55 | same |
| unit at ss, -40 C, 1.98 V, X and A at 1.24 V (nA) | 25.00 | 25.91 | same |
| unit at ss, -40 C, 1.98 V, X and A at 0.65 V (nA) | | 25.79 | same |
| unit at tt, 27 C, X and A at 1.28 V (nA) | 25.05 | 24.37 | same |
| step, -40 to 27 C and 27 to 85 C (%/C) | +0.030, +0.028 | +0.077, +0.066 | `model` bench at tt |
| `drift_uv_per_c` (uV/C) | 2.27 at code -19 | 4.47 at code -20 | same |
| untrimmed drift at code 0 (uV/C) | 0.84 | 0.82 | same |
| step (uV) | 269.2 | 261.9 | same |
| unit sigma (%) | 0.409 | 0.209 | same |
| trim yield, worst residual (uV) | 100 %, 157.7 | 100 %, 138.1 | same |
| model THD (dB) | -87.01 | -87.01 | same |
| bit-weight error (steps) | 0.0036 | 0.0065 | `model_dac` bench at tt |
| trimmed offset, samples 1 to 5 (uV) | 21.4 to 68.2 | 27.4 to 130.8, every sample covered | `trim` bench, `--samples 5` at tt |

The before column's four extremes come from `make crossings`. Every sweep of attempt 1 passed all of
its checks, with I(X) + I(A) steady within 0.001 %. The unit at 0.65 V
is within 0.5 % of its value at 1.24 V, so the top device stays saturated at ss, -40 C. The model's
unit at tt fell from 26.80 nA at -40 C to 22.87 nA at 85 C. The runs used the extracted core with
the schematic trim DAC and divider. The attempt meets the window, the coefficient bound, the unit
sigma budget and the headroom, so no second or third attempt was made.

With this unit, `make crossings` on revision 20192ce met every row and budget at all six cases
(unit 22.08 nA to 27.88 nA), `signoff run signoff/mautrim.toml` on revision 0dc2802 met every row,
and `make drift` on the same revision gave 0.71 uV/C to 1.68 uV/C on its three samples.

## Later

The window that this note held at every corner counted temperature twice, and the wide unit has been
replaced by the narrow one again (see Trim DAC unit four times too large). The code sweep now holds
the window at 27 C only, and the crossings report the unit's current.
