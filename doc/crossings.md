# Crossings

The locked corners pair slow transistors with 1.62 V and high resistors and capacitors, and fast
transistors with 1.98 V and low ones. The specification's ranges allow four more combinations that
no corner reaches, and the kit also lets the resistors and the capacitors sit at opposite corners.
Each block's shortest bench is run once at each of the six cases below, outside CI.

| case | process | temperature | supply | resistors | capacitors | made from |
|---|---|---|---|---|---|---|
| (a) `ss_hot_low_rc` | ss | 85 C | 1.62 V | low | low | `ss_hot` with the passives swapped |
| (b) `ff_cold_high_rc` | ff | -40 C | 1.98 V | high | high | `ff_cold` with the passives swapped |
| (c) `ff_hot_1v62` | ff | 85 C | 1.62 V | low | low | `ff_hot` with `--at vdd=1.62` |
| (d) `ss_cold_1v98` | ss | -40 C | 1.98 V | high | high | `ss_cold` with `--at vdd=1.98` |
| (e) `ss_hot_low_r_high_c` | ss | 85 C | 1.62 V | low | high | `ss_hot` with the resistors swapped |
| (f) `ff_cold_high_r_low_c` | ff | -40 C | 1.98 V | high | low | `ff_cold` with the capacitors swapped |

Case (e) gives the least bandwidth, because the divider and Rz are low while Cc is high, and case (f)
the least gain margin.

## Benches

| block | bench | figures |
|---|---|---|
| bias, first stage, second stage, compensation | `op`, always on the schematic | least VDS - Vdsat at rest, at OUT = 0.4 V and at OUT = 1.4 V, with the device that sets it, and Rz gm6 |
| trim DAC | `tests/cases/trimdac_codes.sp` under the same run header, X and A held at the mirror's level from the op run | unit current, and the checks of the code sweep test (steps rise, sum constant, code 0 half a step up, top device saturated) |
| divider | `thd`, `divider` at both levels of GAIN | closed-loop gain at 10 kHz, tap switch on-resistance at 0.9 V, resistance seen from INN, C(INN), input pole and the loop's crossover |
| gain switch | `switch` | settling after each edge of GAIN, DC gain at each level |
| power-up | `supply` | V(OUT) - V(VREF) after the supply ramp, supply current |
| whole amplifier | `loop`, `thd`, `noise`, and `thd` and `noise` with GAIN high | DC gain, bandwidth, phase margin, THD, input noise |
| trim | `trim` without mismatch | offset at code 0, the code found, the trimmed offset at both gains |

The op bench stays on the schematic because its device probes need the schematic's names, and the
extraction adds capacitance only, which leaves the operating point alone. The trim DAC's code sweep
runs on the DAC's schematic for the same reason. A run with GAIN high passes `--at gain=1`, as the
gain-20 rows do, and the trim command runs with `--samples 0`, so it has no mismatch. At the passive
crossings the trim command runs again on a copy of its header with the passives swapped, in the
environment that signoff gives a command. The other benches simulate whatever
`signoff/mautrim.toml` lists, so they run on the extracted core, trim DAC and divider (build the GDS
with `make gds` first). The report records the netlist of every run.

## Running

```
make crossings
```

This runs `python3 -m mautrim.crossings`, which took 29 minutes on revision 4677e75, three crossings
side by side with `-j 3` each (with other runs sharing the machine), and writes
`doc/crossings-run.md` with every figure against its row and every command. The rows shown are those
that hold at every corner, and a gain-20 row judges only the runs with GAIN high. The plan's budgets
are shown beside them: THD at most -70 dB at a gain of 10, Rz gm6 at least 1.5, every signal device
saturated, a tap switch on-resistance of at most 5 kOhm, and an input pole at least 10 times the
loop's crossover at a gain of 10. The script exits non-zero when a figure misses or a run cannot be
read. `--only ac` runs some cases and `--bench divider,switch` some benches, without writing the
report, and `-j 6` runs six simulations at once.

## Passive crossings

`signoff sim` cannot set the resistor and capacitor corners, so the script runs the bench at the locked
corner and then reruns a copy of its deck and cells with the header moved to the case's levels. Note
that the header sets the levels in two places. `continuous/parameters_res_*.spice` and
`continuous/parameters_cap_*.spice` hold the sheet resistance of res_high_po and the capacitance of
cap_mim_m3_1, and `rescap/res_*__cap_*.spice` with its `__lin` companion holds the rest. All four lines
are rewritten, and the run fails unless each is found exactly once and Rz gm6 of the op bench moves. The
copy runs with the start-up file that signoff wrote for the first run, and the bench's post script
then runs on the new output. A copy holds only the deck and cells, so no figure of the first run can
be read in its place.

## Results

The table compares the first cut with the present design. The first cut's figures come from
`make crossings` on the schematic, run on a copy of revision 4950b5f's circuit. The present ones come
from `make crossings` on revision 4677e75, with the drawn core, trim DAC and divider, so the `loop`,
`thd`, `noise`, `supply`, `switch`, `divider` and `trim` runs were on the extracted leaves with the
top level's estimated wire loads between them, and the op bench and the DAC's code sweep on the
schematic. The full run, with its revision and every command, is in the generated report "Crossing
runs".

| figure | limit | (a) | (b) | (c) | (d) | (e) | (f) |
|---|---|---|---|---|---|---|---|
| THD (dB) | at most -60 (plan -70) | -71.7 / -75.9 | -90.8 / -87.0 | -69.5 / -73.3 | -90.5 / -86.4 | - / -75.8 | - / -88.3 |
| phase margin (deg) | at least 55 | 62.6 / 63.2 | 78.3 / 80.0 | 61.0 / 61.3 | 80.0 / 82.3 | - / 71.2 | - / 70.8 |
| gain margin (dB) | at least 10 (own row) | - / 14.0 | - / 12.0 | - / 13.7 | - / 12.0 | - / 15.6 | - / 11.5 |
| DC gain (dB) | at least 62 | 70.2 / 72.8 | 71.1 / 73.4 | 68.2 / 70.2 | 71.0 / 73.3 | - / 72.8 | - / 73.4 |
| bandwidth (MHz) | at least 7 | 13.23 / 9.87 | 14.59 / 11.47 | 13.19 / 9.84 | 14.55 / 11.41 | - / 8.15 | - / 13.90 |
| least margin at OUT = 1.4 V (V) | above 0 | 0.091 / 0.100 (M6) | 0.273 / 0.273 (M5a) | 0.080 / 0.089 (M6) | 0.237 / 0.237 (M5a) | - / 0.100 (M6) | - / 0.273 (M5a) |
| Rz gm6 | at least 1.5 | 2.11 / 2.70 | 3.58 / 4.50 | 2.06 / 2.63 | 3.70 / 4.66 | - / 2.70 | - / 4.50 |
| trim DAC unit (nA) | none here (20 to 30 at 27 C) | 20.78 / 19.57 | 28.19 / 32.31 | 24.34 / 26.62 | 23.79 / 25.00 | - / 19.57 | - / 32.31 |

The first cut was not run at the split cases (e) and (f), nor for its gain margin, so those cells
hold a dash. The first cut's DAC unit was eleven devices of 1.68/17, and the present one is two
strings of five 0.42/18.

### Gain of 20 and the tap switches

The figures below come from the same run on revision 4677e75. The settling is that of the `switch`
bench, whose row takes the slower edge (GAIN rising).

| figure | limit | (a) | (b) | (c) | (d) | (e) | (f) |
|---|---|---|---|---|---|---|---|
| THD with GAIN high (dB) | at most -60 | -70.0 | -83.6 | -67.3 | -83.8 | -69.9 | -84.4 |
| closed-loop gain with GAIN high | 19.6 to 20.4 | 19.856 | 19.879 | 19.823 | 19.877 | 19.854 | 19.880 |
| input noise with GAIN high (uVrms) | at most 40 | 10.20 | 7.68 | 9.97 | 7.85 | 10.20 | 7.68 |
| settling after a GAIN toggle (us) | at most 5 | 1.58 | 1.50 | 1.57 | 1.52 | 1.97 | 1.20 |
| tap switch on-resistance at 0.9 V (kOhm) | at most 5 (plan) | 1.313 | 0.186 | 0.663 | 0.300 | 1.313 | 0.186 |
| input pole over the crossover, GAIN low | at least 10 (plan) | 15.1 | 10.9 | 15.2 | 11.2 | 17.6 | 9.3 |
| trimmed offset with GAIN high, no mismatch (uV) | | 95.7 | 108.4 | 102.7 | 119.7 | 95.7 | 108.4 |

Every gain-20 row holds at every case. The worst THD with GAIN high is -67.3 dB at (c), where the
gain-10 THD is -73.3 dB, so half the loop gain costs about 6 dB there. The on-resistance is largest at
(a) and (e), where the pfet of the switch is slow and hot and the nfet has no overdrive, and stays far
inside its budget.

The input pole at a gain of 10 misses the plan's budget at (f), ff at -40 C with high resistors and
low capacitors: 12.32 MHz against a crossover of 1.322 MHz, 9.3 times. High resistors raise the
divider's resistance seen from INN to 20.40 kOhm, and low capacitors raise the crossover. The pole is
set by that resistance and the 504 fF of INN, most of it the gate of M1, not by the switch (0.186 kOhm
there). The drawn divider's extraction and the top level's wire load on INN take the ratio from the
9.8 of the schematic divider (revision c557373) to 9.3. The miss is listed in `signoff/pending`, and
no attempt at mending it is recorded yet.

Every block works at every crossing and meets every row there. Noise (8.44 to 10.90 uVrms), the
closed-loop gain (9.957 to 9.971), the power-up error (at most 2.06 mV) and the supply current
(133.3 to 134.5 uA) stay where they were. The trim DAC's code sweep passes at all six. Its unit
current runs from 19.57 nA at (a) and (e), where the hot slow transistors sink least, to 32.31 nA at
(b) and (f). Production trims each part once at 27 C, so the window of 20 nA to 30 nA bounds the unit
only at 27 C over process and supply, where the unit sweep gave 21.55 nA to 28.91 nA (document "Trim
DAC unit shapes"); what the unit does with temperature after the trim is the drift of the
correction, which the drift figure judges (design note "Trim DAC unit four times too large"). Before
that, the window was judged here at every case: the same unit missed it at four cases (revision
1720e89) and was replaced by eleven wider devices (design note "Trim DAC unit current outside its
window at four crossings"), which the unit sweep then showed to be four times larger than needed.

The least bandwidth, 8.15 MHz at (e), meets the row of 7 MHz but misses the plan's budget of 10 MHz
at the slow corner by 19 %. That is the price of the compensation described below.

Case (c) is kept as two rows of the project's own in `signoff/mautrim.toml`: `thd_ff_hot_1v62`, which
holds THD to the plan's -70 dB at `ff_hot` with VDD at 1.62 V, and `phase_margin_ff_hot_1v62`, which
holds the phase margin there to 55 degrees. Case (d) is kept by no row, because it met every row and
budget with room. Cases (a), (b), (e) and (f) cannot be rows, because the sign-off's rows cannot move the
resistor and capacitor corners. They are run only here.

## What was mended

With the first cut, case (c) read -69.5 dB, above the plan's -70 dB, with M6 only 0.080 V above Vdsat
at OUT = 1.4 V. M6 now has the mirror's length of 1.5 um and is 704 um wide in 32 fingers of 22 um, so
its output conductance stays low with only 0.22 V across it. Cc went to 36 um x 36 um and Rz to 9 um
to hold the phase margin, at the cost of about 20 % of the bandwidth. Case (c) now reads -73.3 dB on the extracted
leaves (revision 4677e75) and is still the worst THD of the corners and crossings. The design notes "Wider M6 at L = 1 um bought
little THD" and "Phase margin taken back by Rz alone left a shelf in the loop gain" give the sizes
that were tried first.
