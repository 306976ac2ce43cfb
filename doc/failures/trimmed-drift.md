# Trimmed offset drift above 5 uV/C at large codes

The model bench read `drift_uv_per_c` = 5.58 uV/C at code -20, the largest correction of the
model's 10,000 parts, against the stretch row's 5 uV/C. The trim step 2 Iu / gm1 rose by
+0.103 %/C from -40 C to 27 C and by +0.085 %/C from 27 C to 85 C, and at code -20 that adds about
5 mV times 0.1 %/C to the untrimmed offset's own +0.8 uV/C.

## Cause

gm1 of the lvt input pair falls with temperature at the fixed tail current (215.2 uS at -40 C,
186.1 uS at 27 C and 168.2 uS at 85 C in the model bench, -0.20 %/C cold and -0.17 %/C hot). The unit
current fell only by -0.11 %/C and -0.09 %/C (25.79, 23.85 and 22.62 nA). The unit is mirrored
from the 10 uA bias diode (nfet_01v8, 8/2) at about the same current density, so its temperature
coefficient comes from the kit's bins of the unit's devices and not from the bias.

Block runs of the diode, the tail, the pair and single units on NB at -40, 27 and 85 C (an ngspice
deck at tt, drains of the pair at 1.27 V and of the unit at 1.0 V) gave the unit current over gm1
for each unit shape:

| unit | Iu at 27 C (nA) | Iu / gm1, -40 to 27 C (%/C) | Iu / gm1, 27 to 85 C (%/C) |
|---|---|---|---|
| 0.42/2 on five 1.0/19.5 (the design before) | 22.0 | +0.112 | +0.097 |
| one 1.0/19.5 | 128 | +0.138 | +0.107 |
| one 0.42/19.5 | 60 | +0.071 | +0.053 |
| five 0.42/19.5 in series | 10.8 | +0.028 | +0.031 |
| five 0.45/18 in series | 12.2 | +0.060 | +0.053 |
| five 0.42/18 in series | 11.6 | +0.034 | +0.036 |
| 0.42/2 on two strings of five 0.42/18 | 22.0 | +0.063 | +0.059 |
| two strings of five 0.42/18 | 23.3 | +0.034 | +0.036 |
| five nfet_01v8_lvt 1.0/19.5 | 70 | -0.108 | -0.070 |

Width sets the coefficient. Only devices at the least width of 0.42 um, long and in series, bring
the unit's coefficient near gm1's. Length above 8 um and the series count change it much less. The
kit's ss model of nfet_01v8 at W = 0.42 um stops at L = 19 um and above with a negative pclm, so the
narrow devices are held at 18 um. The lvt stack overshoots and has a larger threshold mismatch than
the nfet_01v8 that the model's unit sigma assumes, so it was not built.

## Attempt 1: two strings of five 0.42/18 devices (kept)

Each unit is two parallel strings of five nfet_01v8 at 0.42/18, gates on NB, with no separate top
device. Each string's top drain is 0.42 um wide, so the bit line sees two narrow drains a unit where
it saw one. The unit's gate area falls from 98.3 um^2 to 75.6 um^2.

| figure | before | attempt 1 | run |
|---|---|---|---|
| `drift_uv_per_c` (uV/C) | 5.58 at code -20 | 2.27 at code -19 | `model` bench at tt |
| step, -40 to 27 C and 27 to 85 C (%/C) | +0.103, +0.085 | +0.030, +0.028 | same |
| untrimmed drift at code 0 (uV/C) | 0.81 | 0.84 | same |
| step (uV), unit (nA) | 256.2, 23.85 | 269.2, 25.05 | same |
| unit sigma (%) | 0.380 | 0.409 | same |
| trim yield, worst residual (uV) | 100 %, 134.3 | 100 %, 157.7 | same |
| model THD, transistors' THD (dB) | -87.01, -87.83 | -87.01, -87.82 | same |
| bit-weight error (steps) | 0.014 | 0.0036 | `model_dac` bench at tt |
| trimmed offset, samples 1 to 5 (uV) | 36.3 to 92.1 | 21.4 to 68.2, every sample covered | `trim` bench, `--samples 5` at tt |
| code sweep at tt, X and A at 1.28 V and 0.65 V | 23.8 nA | 25.05 and 25.01 nA, spread 0.001 % | `tests/test_trimdac.py` |
| code sweep at ss, -40 C, X and A at 0.65 V and 0.85 V | | 24.93 and 24.94 nA, spread 0.001 % | `python3 -m mautrim.trimdac` |

With `make drift` the three transistor samples drifted less than before at the largest code:

| sample | code | before (uV/C) | attempt 1 (uV/C) | model at that code, attempt 1 (uV/C) |
|---|---|---|---|---|
| 1 | -2 | 1.29 | 1.02 | 0.99 |
| 2 | +10 | 2.20 | 0.57 | 0.12 |
| 3 | +1 | 0.61 | 0.85 | 0.76 |

The loop and THD benches (`signoff sim signoff/mautrim.toml loop thd --corner ss_cold` and
`--corner ff_hot`) gave the same figures as the README's Results within their last digit:

| row | ss_cold | ff_hot | ff_hot at 1.62 V |
|---|---|---|---|
| DC gain (dB) | 72.86 | 70.45 | |
| unity-gain bandwidth (MHz) | 11.47 | 9.88 | |
| phase margin (deg) | 82.4 | 61.8 | 61.6 |
| gain margin (dB) | 11.9 | 13.7 | |
| THD (dB) | -81.2 | -81.3 | -73.3 |

Every run above used the extracted core with the schematic trim DAC and divider. The noise bench was
not run at the corners. The model's noise at tt moved from 9.60 to 9.61 uVrms. The attempt met the
stretch row and kept every row that was run within its limit, so no second or third attempt was made.

## Later change

The narrow unit missed its own window of 20 nA to 30 nA at four crossings, so it was replaced by one
string of eleven 1.68/17 devices (see Trim DAC unit current outside its window at four crossings,
Attempt 1). With that unit the model bench reads `drift_uv_per_c` = 4.47 uV/C at code -20, still
within the stretch row's 5 uV/C.
