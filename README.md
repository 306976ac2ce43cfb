# mautrim

mautrim is a trimmed, non-inverting amplifier for sensor interfaces, with a gain of 10 or 20 selected
by its GAIN pin, delivered as a hard macro on SKY130 (sky130A). It sits between a bridge or resistive
sensor at a 0.9 V common mode and the 2 pF sampling capacitor of an ADC, and runs from 1.62 V to
1.98 V over -40 C to 85 C. Its main figure is harmonic distortion at a 1.0 Vpp output. The input
offset is trimmed in production by a 6-bit signed current DAC in the first-stage load, set by a
successive-approximation search with the inputs shorted.

The core is a two-stage Miller op amp: a five-transistor OTA with an nfet_01v8_lvt pair and a
pfet_01v8_lvt mirror, a pfet_01v8_lvt common-source second stage, and Miller compensation with a
res_high_po nulling resistor in series with a cap_mim_m3_1 capacitor. A divider of twenty equal
res_high_po units sets the gain and returns to VREF. A transmission gate joins INN to the tap two
units above VREF for a gain of 10 (GAIN low) or to the tap one unit above it for a gain of 20 (GAIN
high). The search runs in the synthesisable controller `mautrim_trim_sar`, and a Python model fitted
from block simulations carries the distortion, noise, offset and trim yield at both gains. The
datasheet (`doc/datasheet.md`) describes the macro for its user, with its pins, characteristics,
trimming procedure and curves.

```
   IREF --> bias --NB--+--------------+----------------+
                       |              |                |
   INP ----------> ota (5T) --A--> cs (PMOS) ----------+--> OUT --+-- 2 pF (ADC)
                 INN ^   ^ X,A        ^                           |
                     |   |            +---- comp (Rz + Cc) <------+
                     |   +-- trimdac <-- TRIM[5:0]                |
                     +---- divider (20 units, taps T2 and T1) <-- GAIN
                                          |
                                          +-- VREF (0.9 V)
```

## Pins

The port order of the top cell `mautrim` is the order of this table.

| pin | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V |
| INP | input | sensor at a 0.9 V common mode, through its own source impedance (1 kOhm in every bench) |
| VREF | input | 0.9 V mid-rail reference that the divider returns to. Drive it from a source of at most 10 Ohm, as every run here does. A higher resistance adds to the divider's lower leg and lowers the gain. |
| OUT | output | 0.4 V to 1.4 V into 2 pF |
| IREF | input | 10 uA bias current, fed from VDD |
| TRIM0 to TRIM5 | input | static CMOS levels, two's complement trim code from -32 to +31 |
| GAIN | input | static CMOS level: low selects a gain of 10, high a gain of 20 |

On the drawn macro each pin is a rectangle of metal, read from the LEF abstract that Magic writes
(`make lef`, `build/lef/mautrim.lef`) by `doc/pin_table.py`, in um from the lower left corner. Each
rectangle is the pin's metal on its layer as Magic took it from the label, from the edge in through
the leaf's own port metal (the trim lines run up the DAC's array to its switches).
VSS is the outer ring's vertical sides and VDD the inner ring's, each over the whole height.

Macro 177.22 um by 164.46 um.

| pin | direction | use | layer | edge | centre along the edge (um) | rectangle (um) |
|---|---|---|---|---|---|---|
| VSS | inout | ground | met4 | left | 82.23 | 0.00, 0.00 to 1.60, 164.46 |
| VSS | inout | ground | met4 | right | 82.23 | 175.62, 0.00 to 177.22, 164.46 |
| VDD | inout | power | met4 | left, 2.00 in | 82.23 | 2.00, 2.00 to 3.60, 162.46 |
| VDD | inout | power | met4 | right, 2.00 in | 82.23 | 173.62, 2.00 to 175.22, 162.46 |
| IREF | input | signal | met2 | left | 118.21 | 0.00, 118.01 to 8.56, 118.41 |
| INP | input | signal | met2 | left | 128.88 | 0.00, 128.68 to 6.17, 129.08 |
| TRIM0 | input | signal | met3 | bottom | 47.17 | 47.02, 0.00 to 47.32, 103.08 |
| TRIM1 | input | signal | met3 | bottom | 50.27 | 50.12, 0.00 to 50.42, 103.08 |
| TRIM2 | input | signal | met3 | bottom | 53.37 | 53.22, 0.00 to 53.52, 103.08 |
| TRIM3 | input | signal | met3 | bottom | 56.47 | 56.32, 0.00 to 56.62, 103.08 |
| TRIM4 | input | signal | met3 | bottom | 59.57 | 59.42, 0.00 to 59.72, 103.08 |
| TRIM5 | input | signal | met3 | bottom | 62.67 | 62.52, 0.00 to 62.82, 103.08 |
| OUT | output | signal | met2 | right | 142.80 | 173.21, 142.59 to 177.22, 143.00 |
| VREF | input | signal | met2 | right | 105.72 | 151.76, 105.52 to 177.22, 105.92 |
| GAIN | input | signal | met3 | right | 59.23 | 125.53, 58.98 to 177.22, 59.48 |

## Results

Every figure below is from the run `signoff run signoff/mautrim.toml` of 2026-12-26 on revision
cdb800b, as written to `build/signoff/mautrim/spec/values.csv` and printed by `python3 -m
mautrim.report`. The core (bias, both stages, Cc and Rz), the trim DAC and the divider with its tap
switches are each a drawn layout, extracted by Magic with its wiring capacitance, and the top level
between them carries the routing capacitance of the drawn top cell, taken from its own extraction
(`spice/mautrim_routed.spice`, see Layout). In the netlist column, "extracted leaves, drawn routing"
names that netlist. Each row is the specification's unless it says otherwise. The verdict of that
run was SIGNOFF PASS, with every row met and the four planted faults of that configuration caught.
The open-loop DC gain row is the exception, from `signoff sim signoff/mautrim.toml loop common_mode
--corner tt,ss_cold,ss_hot,ff_cold,ff_hot` on revision 761486e. The datasheet (`doc/datasheet.md`)
gathers these figures for the user of the macro, with its curves.

| row | limit | unit | netlist | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|---|
| Open-loop DC gain | at least 62 | dB | extracted leaves, drawn routing | 71.2 | 71.3 | 71.3 | 71.3 | 69.0 |
| Unity-gain bandwidth, 2 pF | at least 7 | MHz | extracted leaves, drawn routing | 10.26 | 11.45 | 8.47 | 13.11 | 9.88 |
| Phase margin, unity gain, 2 pF | at least 55 | deg | extracted leaves, drawn routing | 71.1 | 82.4 | 76.2 | 66.5 | 61.8 |
| Gain margin, unity gain, 2 pF (own row) | at least 10 | dB | extracted leaves, drawn routing | 13.7 | 11.9 | 13.7 | 13.2 | 13.7 |
| THD, 1.0 Vpp at 10 kHz | at most -60 | dB | extracted leaves, drawn routing | -87.7 | -81.2 | -75.7 | -87.6 | -81.3 |
| Closed-loop gain at 10 kHz | 9.8 to 10.2 | V/V | extracted leaves, drawn routing | 9.9685 | 9.9686 | 9.9679 | 9.9682 | 9.9599 |
| Input noise, 10 Hz to 100 kHz | at most 40 | uVrms | extracted leaves, drawn routing | 9.77 | 8.69 | 11.37 | 8.04 | 10.64 |
| Supply current | at most 200 | uA | extracted leaves, drawn routing | 133.9 |  |  |  |  |
| V(OUT) - V(VREF) after power-up | at most 50 | mV | extracted leaves, drawn routing | 1.29 | 0.60 | 1.36 | 1.09 | 2.70 |
| Sampling capacitor within 0.22 mV after its kick, slower level (own row) | at most 3 | us | extracted leaves, drawn routing | 0.59 | 0.54 | 0.70 | 0.47 | 0.60 |

The corners are those of the sign-off: tt (1.8 V, 27 C), ss_cold and ss_hot (1.62 V, -40 C and 85 C,
high resistors and capacitors), ff_cold and ff_hot (1.98 V, -40 C and 85 C, low resistors and
capacitors). GAIN is low in these rows. The kick row's `kick` bench joins the ADC's 2 pF sampling
capacitor, reset to VREF, to OUT through 200 Ohm with OUT at 1.4 V and at 0.4 V, and takes the slower
of the two (the datasheet's section "Driving an ADC"). The supply current includes the 10 uA of IREF, which the bench
feeds from VDD. The input noise comes from `.noise` on the same netlist.

The rows of the gain of 20 are the project's own. The first three run the `thd` and `noise` benches
with the deck parameter `gain` at 1, which raises the GAIN pin and halves the `thd` bench's input
amplitude so that OUT still swings 1.0 Vpp. The `switch` bench holds INP at VREF + 20 mV, raises GAIN
and lowers it again, and gives the time that OUT takes to come within 1 mV of its final value after
each edge (the row takes the slower edge). The final value is the mean of OUT over the last 2 us of
the phase. If OUT is still outside the 1 mV band at the end of a phase, the measurement fails and
the row has no figure. The bench also steps INP between VREF - 20 mV and VREF + 20 mV at each level
of GAIN and gives the DC gain from the difference, so that the offset drops out.

| row | limit | unit | netlist | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|---|
| Closed-loop gain at 10 kHz, GAIN high | 19.6 to 20.4 | V/V | extracted leaves, drawn routing | 19.8692 | 19.8696 | 19.8657 | 19.8688 | 19.8349 |
| THD, 1.0 Vpp at 10 kHz, GAIN high | at most -60 | dB | extracted leaves, drawn routing | -83.8 | -75.9 | -69.8 | -83.4 | -75.7 |
| Input noise, 10 Hz to 100 kHz, GAIN high | at most 40 | uVrms | extracted leaves, drawn routing | 9.02 | 7.96 | 10.47 | 7.45 | 9.91 |
| OUT within 1 mV after GAIN toggles, slower way | at most 5 | us | extracted leaves, drawn routing | 1.57 | 1.51 | 1.96 | 1.21 | 1.55 |
| DC closed-loop gain, GAIN low | 9.8 to 10.2 | V/V | extracted leaves, drawn routing | 9.9737 | 9.9739 | 9.9740 | 9.9740 | 9.9658 |
| DC closed-loop gain, GAIN high | 19.6 to 20.4 | V/V | extracted leaves, drawn routing | 19.8918 | 19.8913 | 19.8899 | 19.8933 | 19.8596 |

The gain of 20 gives up 6 dB of loop gain, which shows as 4 dB to 6 dB of THD and as twice the gain
error (-0.65 % at tt against -0.32 % at 10). Its input noise is lower than at 10, because the divider's
resistance seen from INN falls from 18 units in parallel with 2 to 19 in parallel with 1 (about
18 kOhm to 9.6 kOhm). The
trimmed offset at 20 is read in the trim bench itself, at the code that the search found with GAIN
low (see Trim below).

Two rows of the project's own hold the crossing of fast transistors, 85 C and 1.62 V, which gave the
worst THD and the least phase margin of the corners and crossings at a gain of 10 (see Crossings
below). Its THD is held to the plan's budget of -70 dB rather than the specification's -60 dB.

| row | limit | unit | netlist | ff, 85 C, 1.62 V |
|---|---|---|---|---|
| THD, 1.0 Vpp at 10 kHz | at most -70 (plan) | dB | extracted leaves, drawn routing | -73.3 |
| Phase margin, unity gain, 2 pF | at least 55 | deg | extracted leaves, drawn routing | 61.6 |

The model, the trim logic and the logic on the transistors have rows at tt, except `cosim_done`,
which runs at every corner. The Model, Trim logic and Trim logic on the amplifier sections give the
detail.

| row | limit | figure | netlist |
|---|---|---|---|
| Model THD against the transistors' THD | at most 3 dB | 0.61 dB (model -87.05 dB, transistors -87.66 dB) | model; extracted leaves, drawn routing |
| Model THD against the transistors' THD, GAIN high (own row) | at most 3 dB | 0.51 dB (model -83.31 dB, transistors -83.81 dB) | model; extracted leaves, drawn routing |
| Model THD, stretch | at most -70 dB | -87.05 dB | model |
| Trimmed offset drift on the model, stretch | at most 5 uV/C | 3.49 uV/C at code -19 | model |
| Largest trim bit weight error (own row) | at most 0.25 steps | 0.0036 steps | model, from the extracted leaves, drawn routing |
| Trim logic testbench failures | at most 0 | 0 | RTL |
| Unknown outputs after reset | at most 0 | 0 | RTL |
| Routing and antenna violations, stock flow | at most 0 | 0 | routed layout |
| Worst setup or hold slack, slow and fast Liberty | at least 0 ns | 0.354 ns and 0.189 ns | routed layout |
| Done after the search on the transistors (own row) | at least 1 | 1 at every corner | extracted leaves, drawn routing, RTL in Icarus |
| Trimmed offset after the logic's search, 3 samples (own row) | at most 250 uV | at most 119.9 uV | extracted leaves, drawn routing, RTL in Icarus |

Each drawn leaf has its own configuration of kind `analog`, whose runs on the same revision ended
in SIGNOFF PASS: zero errors in Magic's full rules and the kit's KLayout deck, an LVS match in
netgen, a planted layout fault caught by LVS, and one row on the extracted leaf alone. The drawn
macro has one too, whose run ended in SIGNOFF OPEN, with only its area row open (below).
`signoff/mautrim_core.toml` runs the core in unity-gain feedback, loaded by the divider's schematic
and 2 pF, with no trim DAC, at the specification's corners.

| row | limit | unit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| Phase margin of the core alone, unity gain, divider and 2 pF | at least 55 | deg | 70.6 | 81.9 | 75.6 | 66.3 | 61.5 |

The core's area is 8145.3 um^2 (165.5 um x 49.2 um) and its extracted wiring capacitance 783.8 fF,
both from that run's figures `mautrim_core.area_um2` and `mautrim_core.wiring_fF`.

`signoff/mautrim_trimdac.toml` runs the DAC alone, its NB made by the bias cell from 10 uA and X and A
held 0.52 V below the supply, where the mirror holds them. The part is trimmed once, at 27 C, so its
corners are ss, tt and ff at 1.62 V and 1.98 V, all at 27 C, and its row is the step of I(X) - I(A)
between codes 0 and 1 (two units, so 40 nA to 60 nA holds each unit within 20 nA to 30 nA). Its own
area row allows 10,000 um^2.

| row | limit | unit | tt | ss_1v62 | ss_1v98 | ff_1v62 | ff_1v98 |
|---|---|---|---|---|---|---|---|
| Step between codes 0 and 1 at the DAC's output (own row) | 40 to 60 | nA | 49.69 | 42.77 | 42.82 | 57.14 | 57.24 |

The DAC is 92.65 um x 103.33 um.

`signoff/mautrim_divider.toml` runs the divider alone at the specification's corners: OUT driven
0.5 V either side of VREF with GAIN low, and the ratio of INN's step to OUT's. Its own area row
allows 3,000 um^2.

| row | limit | unit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| Ratio from OUT to INN at a gain of 10 (own row) | 0.0995 to 0.1005 | V/V | 0.10005 | 0.10004 | 0.10004 | 0.10005 | 0.10005 |

The divider is 47.84 um x 48.93 um. The ratio reads 40 to 53 ppm above 0.1 because of the bench's
10 Ohm in series with VREF: OUT's 1 V step drives about 5 uA through the string and moves VREF by about
50 uV, and INN takes 0.9 times that on top of a tenth of OUT's step.

`signoff/mautrim_macro.toml` judges the drawn top cell `mautrim` whole: DRC in both decks, LVS against
`spice/mautrim.spice` (713 devices and 13 ports), the `lef` check on the LEF that Magic writes from
it, and the `thd` deck on its flat extraction at the specification's corners, where INN, X and A are
inner nets. The flat figures match those of the leaves with the drawn routing above to 0.1 dB.

| row | limit | unit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| THD, 1.0 Vpp at 10 kHz, gain of 10, flat extracted macro (own row) | at most -60 | dB | -87.7 | -81.2 | -75.7 | -87.6 | -81.3 |
| Area of the drawn macro, ring and pins included (own row) | at most 25,000 | um^2 | 29,145.6 | | | | |

The macro is 177.22 um x 164.46 um, and its flat extraction holds 1612.9 fF of wiring capacitance.
Its area row misses the plan's budget by 17 % and stands in `signoff/pending` (design note "Drawn
macro over its area budget").

### Trim

The trim rows run 50 fixed-seed mismatch samples at tt on the extracted leaves, one ngspice instance a
sample. The untrimmed offset is the offset at code 0. Magic writes each finger of a device as its own
transistor, so every finger takes its own mismatch draw, and the samples are not the same draws as
the schematic's of the same seeds.

Over the 50 samples the untrimmed offset had a mean of -158 uV and a sigma of 1288 uV, from -2576 uV
to 2574 uV. The trimmed offset was at most 143.9 uV (limit 250 uV), and the range covered the offset
in every sample. With GAIN then raised in the same run, at the code that the search found with GAIN
low, the trimmed offset was at most 143.8 uV (own row, limit 250 uV). The offset is at the input and
the switch carries no DC current, so the code found at 10 holds at 20 within 0.8 uV on every sample.

| sample | untrimmed (uV) | code | trimmed (uV) | at 20 (uV) | sample | untrimmed (uV) | code | trimmed (uV) | at 20 (uV) |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 722 | +3 | 81.7 | 81.6 | 26 | -2313 | -9 | 86.8 | 86.5 |
| 2 | 148 | +1 | 119.9 | 119.7 | 27 | 387 | +1 | 123.1 | 122.6 |
| 3 | 288 | +1 | 18.8 | 18.7 | 28 | -742 | -3 | 57.0 | 56.9 |
| 4 | -1977 | -8 | 136.2 | 136.1 | 29 | -471 | -2 | 69.9 | 69.6 |
| 5 | 2 | +0 | 1.9 | 1.9 | 30 | -647 | -2 | 110.8 | 110.6 |
| 6 | -654 | -2 | 122.5 | 121.9 | 31 | -441 | -2 | 86.1 | 85.7 |
| 7 | 1227 | +5 | 84.3 | 84.2 | 32 | -1347 | -5 | 22.6 | 22.5 |
| 8 | 240 | +1 | 25.4 | 25.4 | 33 | -471 | -2 | 77.6 | 77.3 |
| 9 | 538 | +2 | 14.7 | 14.7 | 34 | -230 | -1 | 29.0 | 29.0 |
| 10 | 2243 | +8 | 125.5 | 124.9 | 35 | -1189 | -5 | 134.9 | 134.7 |
| 11 | -1769 | -7 | 78.9 | 78.7 | 36 | -358 | -1 | 85.4 | 84.9 |
| 12 | 2475 | +9 | 101.6 | 101.2 | 37 | -2093 | -8 | 23.8 | 23.8 |
| 13 | -43 | +0 | 43.0 | 42.9 | 38 | 1008 | +4 | 56.1 | 56.0 |
| 14 | 18 | +0 | 18.2 | 18.1 | 39 | -1483 | -6 | 103.4 | 102.6 |
| 15 | -404 | -2 | 131.9 | 131.7 | 40 | -1845 | -7 | 14.3 | 14.2 |
| 16 | 1612 | +6 | 22.2 | 22.1 | 41 | -279 | -1 | 23.0 | 22.9 |
| 17 | -1214 | -5 | 93.2 | 92.9 | 42 | 600 | +2 | 65.1 | 64.8 |
| 18 | 1261 | +5 | 77.8 | 77.7 | 43 | 1190 | +4 | 126.1 | 125.4 |
| 19 | -2170 | -8 | 67.1 | 66.9 | 44 | -928 | -3 | 112.8 | 112.3 |
| 20 | 2574 | +10 | 78.5 | 78.2 | 45 | -576 | -2 | 54.9 | 54.8 |
| 21 | -42 | +0 | 42.4 | 42.2 | 46 | -237 | -1 | 16.0 | 16.0 |
| 22 | -2576 | -10 | 113.4 | 113.1 | 47 | 1158 | +4 | 87.9 | 87.9 |
| 23 | -1935 | -7 | 81.2 | 80.9 | 48 | -1356 | -5 | 31.4 | 31.4 |
| 24 | 1833 | +7 | 25.0 | 24.9 | 49 | 404 | +1 | 139.7 | 139.3 |
| 25 | 1533 | +6 | 52.1 | 52.1 | 50 | 412 | +1 | 143.9 | 143.8 |

The untrimmed sigma of 1.29 mV is below the 2 mV that the trim range was set for, so the range
(offsets of about -8.3 mV to +8.0 mV at code 0) covers more than 6 sigma. The amplifier's own offset
at code 0, with no mismatch, is +130 uV at tt in the model bench of the same run, and the samples'
mean of -158 uV lies 1.6 standard errors (182 uV) below it. The worst trimmed offset is half a step
(135 uV) and a little of the DAC's error at the code that the search ended on.

At the code that each search found, the trim bench also steps INP 20 mV either way of VREF at both
levels of GAIN and reads the DC gain from the difference, so that the sample's offset drops out. The
gain moves with the divider's mismatch, and more at 20, where one unit of the string sets it against
nineteen, than at 10, where two units set it against eighteen. Two own rows hold every sample. The
figures come from `make trim` on revision 3ead90f, on the extracted leaves with the drawn routing,
whose offsets were those of the table to the digits shown.

| row | limit | unit | lowest | mean | highest | sigma |
|---|---|---|---|---|---|---|
| DC closed-loop gain, GAIN low, every trim sample (`trim_sample_gain`) | 9.8 to 10.2 | V/V | 9.9248 | 9.9706 | 10.0199 | 0.0198 |
| DC closed-loop gain, GAIN high, every trim sample (`trim_sample_gain20`) | 19.6 to 20.4 | V/V | 19.7960 | 19.8888 | 20.0193 | 0.0544 |

The lowest sample at 20 lies 3.6 sigma above 19.6 V/V. The spreads, 0.27 % at 20 and 0.20 % at 10,
put the matching of one unit at about 0.28 % to 0.30 %.

### Trim logic on the amplifier

The `cosim` bench runs the trim logic `mautrim_trim_sar` on the transistors. Icarus runs the RTL
inside ngspice through `d_cosim`, and the logic drives TRIM0 to TRIM5 of the top cell through
`dac_bridge` outputs with 2 ns edges and the pins' 1 kOhm source resistance. A comparator outside the
macro reads V(OUT) - V(VREF) against -1.25 mV and feeds `cmp`. The inputs are shorted through 1 kOhm,
OUT carries 2 pF, and the supply, VREF and IREF ramp from zero in 10 us. Reset is released at
10.5 us and start rises at 11 us, while a 10 MHz clock with 2 ns edges runs from 10 us on. The
run ends 6 us after the last search can end, and the trimmed offset is the mean of the last 1 us.

| figure | meaning |
|---|---|
| `code` | the code on the trim pins after done, which must equal the code that the logic reports |
| `vos_trimmed_uv` | input-referred offset at that code, magnitude |
| `done` | 1 when done rose within the run |

The bench fails, rather than print a figure, when the compiled logic is missing (it checks before
ngspice starts, because d_cosim without its .vvp once left ngspice waiting for ever in a CI run),
when the logic never moved (busy never rose, or the pins never changed while busy), when the log
lacks the logic's start-up line or shows an error, when the pins leave the stored code after done,
or when the software search of the trim bench, fed with the differences that each trial reached,
tries other codes or ends on another code.

| row | limit | unit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| done after the search (own row) | at least 1 | | 1 | 1 | 1 | 1 | 1 |
| code without mismatch | | | 0 | 0 | +1 | 0 | +1 |
| trimmed offset without mismatch | | uV | 129.3 | 59.6 | 95.9 | 108.7 | 40.5 |

| sample at tt (own row, at most 250 uV) | code | trimmed (uV) |
|---|---|---|
| 1 | +3 | 81.7 |
| 2 | +1 | 119.9 |
| 3 | +1 | 18.8 |

These figures come from the sign-off run of the Results above (revision cdb800b), on the extracted
leaves with the drawn routing, GAIN low, and `logic/mautrim_trim_sar.sv` as it is. The three samples
end on the same codes and offsets as samples 1 to 3 of the trim bench above. Each sample's run took
227 s to 265 s of ngspice CPU time (printed by the bench, with the datasheet run sharing the
machine).
Most of that time goes into the clock's edges, which hold the time step of the whole circuit short. Run one corner with
`signoff sim signoff/mautrim.toml cosim --corner tt --samples 0`.

## Layout

Each cell is drawn by one gdstk script in `layout/`, with the shapes of `layout/drawing.py`, and
written to `build/gds/` by `make gds`: the three leaves, then the top cell `mautrim` around them. The
pictures are made from those GDS files by `doc/layout_png.py` (`make layout-png`), with the drawing
layers only, each device, group or block named in white and each port in blue.

### The macro

![The drawn macro](doc/layout_macro.png)

`layout/mautrim.py` places the drawn leaves from their own outlines and port labels: the core along
the top, the trim DAC flush left under it, below the mirror, and the divider flush right under stage
2, its top level with the DAC's. A VSS ring runs outside a VDD ring, each with all four sides on met4
1.6 um wide and 0.4 um apart, and each whole vertical side is its net's pin, so that the chip's met4
and met5 straps reach it. The leaves' supplies join the rings on met1 and met2 through via stacks,
under the inner ring where they reach the outer one: the core's VDD rail up to the top side, its VSS
strip and the DAC's VSS column to the left side, the divider's VSS strip down to the bottom side, and
the DAC's and the divider's VDD down a met2 trunk between them to the bottom side.

The nets between the leaves run on fixed tracks. X and A drop from the core's risers on met3 and turn
across the 4 um gap as a staircase, X below A, so that they stay side by side, never cross and run the
same length, to the DAC's pins 0.9 um apart. NB runs down the left channel to the DAC's left edge.
INN rises from the divider's switches beside the divider, crosses on met4 over the DAC's switch row
and rises in the left channel to the core. OUT leaves the core's right edge straight to its pin and
drops down the right channel to the divider's top. Pins are placed by function: INP and IREF on the
left beside the input pair and the bias (INP takes a 2.2 um jog on met1 to stand 10 um from IREF),
TRIM0 to TRIM5 under the DAC, and VREF, OUT and GAIN on the right by the divider, at least 10 um
apart. The port order holds for the netlist and the LEF's pin list, not for the pins' places.

The drawn top's routing against the plan's budgets, as `make routed` read it from the extractions and
wrote it in the header of `spice/mautrim_routed.spice` (CI regenerates that file and fails if it
differs, and `tests/test_routing.py` holds the budgets):

| net | routing of the drawn top (fF) | plan's budget |
|---|---|---|
| X | 2.18 | 30 fF or less, within 5 fF of A |
| A | 3.31 | 30 fF or less, within 5 fF of X |
| INN | 16.65, none of it to OUT | 20 fF or less, none to OUT |
| OUT | 5.61 | 40 fF or less |
| NB | 6.89 | 40 fF or less |

Each figure is the flat extraction of the drawn top less the leaves' own extractions, with what a top
net gains towards a net inside a leaf put to VSS (`mautrim/routing.py`). INN's 16.65 fF is mostly its
own track to the substrate over about 200 um: the divider sits under stage 2, away from the input
pair, so INN is the longest signal net of the macro, not the shortest that the plan aimed at. In the
gap between the core and the DAC its track read 0.04 fF to Cc's bottom plate on OUT, so it crosses
4 um lower, over the DAC's switch row, where it reads none. The macro is 177.22 um x 164.46 um,
29,145.6 um^2, over the plan's 25,000 um^2, which `signoff/pending` lists with the three floorplans
of the design note "Drawn macro over its area budget".

### The leaves

![The drawn core](doc/layout_core.png)

| block of the core | placement |
|---|---|
| bias, tail and sink | one row of 13 equal nfet_01v8 units (M7a to M7e, M5a, M0, M5b, M7f to M7j) with a dummy at each end, along the bottom, so that 1 : 2 : 10 is set by count |
| bias filter resistor | xr0 (R0), standing on the left end of that row |
| input pair | two rows, ABBA over BAAB, 8 fingers a device at L = 3 um, a dummy at each row end, centred on M0 in a substrate ring |
| mirror | 16 fingers of 7.625/1.5, M3 M4 M4 M3 M4 M3 M3 M4 by drain pair, with dummies, in its own n-well and n-tap ring over the pair, so that each device holds one end of the row and both share the centroid |
| X and A | two equal met3 risers 1.2 um apart from the mirror's channel down to the bottom edge, where the trim DAC will sit |
| Rz and Cc | Rz beside the 36 um x 36 um MIM, whose met3 bottom plate is OUT and whose top plate is reached from Rz on met4 |
| M6 | 32 fingers of 22 um in its own n-well and n-tap ring, at the far corner from the pair, its gate fed from A above and below the row |

The core's ports are labelled on metal at its edges: INP, INN, NB and IREF on met2 at the left, X and
A on met3 at the bottom, VDD on the met2 rail along the top, OUT on met2 at the right and VSS on met1
along the bottom.

![The drawn trim DAC](doc/layout_trimdac.png)

The trim DAC is one array of 128 vertical diffusion columns of 0.42 um at a 0.69 um pitch, 126 unit
strings and a dummy string at each end, under five poly bands of 18 um that every column shares, all
on NB. Each string's top is contacted to its bit line on met2 above the array and its bottom to VSS,
with no contact between its series gates. The strings are ordered so that every bit has its centroid
at the array's centre (bit 5 on every other column, bit 4 on every fourth, and so on). A dummy row of
0.42/1 devices, every terminal on VSS, runs above and below the array, and p-tap islands in the gaps
between the bands keep every diffusion within 15 um of a tap. The six switch pairs and inverters sit
in a row above the array's centre, X and A leave at the top edge as a pair 0.9 um apart, NB and VSS
at the left, VDD at the right and TRIM0 to TRIM5 at the bottom, each labelled over a pin rectangle.

![The drawn divider](doc/layout_divider.png)

The divider is one row of the twenty res_high_po units (1.41/42.5) with a dummy at each end, in one
rpm and one p-tap ring. R19 and R20, the two units next to VREF, take the two middle places, so that
a gradient along the row moves the ratio least, and neighbours are joined head to head on met1. The
two transmission-gate tap switches and the GAIN inverter stand at the left end, facing the input pair
in the macro, with INN on the shared middle strip of each switch row. INN and VDD leave at the left,
VREF, OUT and GAIN at the right and VSS at the bottom.

## Crossings

Each block's shortest bench, and the `loop` and `thd` benches, were run once outside CI at the four
crossings of the specification's ranges that no corner reaches (ss at 85 C with low resistors and
capacitors, ff at -40 C with high ones, ff at 85 C and 1.62 V, and ss at -40 C and 1.98 V) and at two
more that split the resistors from the capacitors (ss at 85 C with low resistors and high
capacitors, ff at -40 C with high resistors and low capacitors). The crossings guide
(`doc/crossings.md`) gives the method and the figures, and `make crossings` runs them again (29
minutes on revision 4677e75, three crossings side by side, with other runs sharing the machine). On
that revision, with the drawn core, trim DAC and divider extracted, the top level's estimated wire
loads between them (the top cell was not drawn yet), and the op and trim DAC benches on the
schematic, every crossing met every row, at both gains. The worst THD was -73.3 dB with GAIN low
and -67.3 dB with GAIN high, and the least phase margin 61.3 degrees, all at ff, 85 C and 1.62 V,
where the first cut had read -69.5 dB (the change to M6 under Design mended it). The least gain
margin was 11.5 dB (ff, -40 C, high resistors, low capacitors) and the least bandwidth 8.15 MHz (ss,
85 C, low resistors, high capacitors), below the plan's budget of 10 MHz. The trim DAC's code sweep
passed at every crossing, with a unit current of 19.57 nA to 32.31 nA; production trims at 27 C, so
the window of 20 nA to 30 nA bounds the unit only there (design note "Trim DAC unit four times too
large"). The tap switch's
on-resistance was at most 1.313 kOhm and the settling after a GAIN toggle at most 1.97 us. The input
pole at a gain of 10 was 9.3 times the loop's crossover at ff, -40 C, high resistors, low capacitors
(12.32 MHz against 1.322 MHz, with 20.40 kOhm and 504 fF at INN), against the plan's 10, which
`signoff/pending` lists.

## Use

You need the tools below on PATH. `make` and `make test` set up the rest themselves on a fresh clone:
they make a Python virtual environment in `build/venv` from `requirements.txt` (gdstk for the layout,
pytest, NumPy, matplotlib and KLayout's module for the pictures) with the `python3` on PATH, draw the
GDS of the core, the trim DAC and the divider into `build/gds/`, and put the environment first on
PATH for the sign-off's command benches. `make test` also draws the top cell and writes its LEF.
`.ci/run` also installs make, patch and git where they are missing, and then calls `make generated`
(which regenerates the routed top from fresh extractions) and `make test`.

| tool | use |
|---|---|
| `signoff` | the project's sign-off command; the last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off |
| ngspice 45 with libngspice | every simulation; the trim bench drives the library through ctypes |
| sky130A under `$PDK_ROOT` | device models, from `libs.tech/combined` |
| Python 3.11 or newer with venv and pip | gm/ID tables, measurement, trim search, model, layout script, reports, datasheet curves |
| Icarus Verilog 13 | the trim logic's testbench and reset test, the view's testbench, and the RTL inside ngspice through `d_cosim` |
| Verilator 5 | the lint of the trim logic (`verilator --lint-only -Wall`), run by the tests, and of the Verilog view, run by the `view` bench |
| OpenROAD flow scripts at `$FLOW_HOME`, with Yosys and OpenROAD | the trim logic's stock flow on sky130hd |
| Magic, with the kit's `sky130A.magicrc` | the macro's LEF abstract (`make lef`); the sign-off runs it too, with netgen and KLayout, for DRC, LVS and extraction |

Two commands cover normal work:

```
make          # the whole amplifier at typical: loop, thd, noise, supply, switch, kick and the 50 trim samples
make test     # unit tests, signoff run on each configuration, then signoff/pending
```

On a fresh clone with an empty HOME and nothing made beforehand, `make` took 6 minutes 46 seconds
on this 8-core machine on revision a6f2a29, with nothing else running, with the environment and the
GDS of the three leaves made on the way, and every row that it ran was met, on the extracted leaves
with the drawn routing (24 rows at tt).

`make test` ends with the sign-off's own verdict and the open list. SIGNOFF OPEN means that
everything that failed is listed in `signoff/pending`, which `make test` prints. Other targets are
`make venv` (the Python environment alone), `make gds` (the drawn leaves and the top cell), `make lef`
(the macro's LEF abstract, written by Magic into `build/lef/`), `make routed` (the routed top from the
extractions of the drawn top and its leaves), `make trim` (the production
trim search on 50 samples), `make tables` (the gm/ID tables), `make generated` (every generated
source), `make oppoint` (the operating point of every device), `make crossings` (the crossing runs,
outside CI), `make layout-png` (the pictures of the drawn cells), `make unit-sweep` (the trim DAC's
unit shapes, outside CI), `make drift` (twelve trimmed samples over temperature, outside CI) and
`make datasheet-plots` (the datasheet's curves and characterisation figures from their own runs,
outside CI).

Eight planted faults are patches that the sign-off applies to a copy of the project, each with the
check that must catch it. The design faults change the schematic and the drawing alike, so that
LVS still matches and the row must see them; the slips of drawing leave the schematic as it is.

| fault | configuration | slip | caught by |
|---|---|---|---|
| `no_nulling_resistor` | `signoff/mautrim.toml` | Rz left out of the schematic and the drawn core | the phase-margin row (47.4 degrees at ff_hot) |
| `gain_decode_swapped` | `signoff/mautrim.toml` | the gate drives of the divider's two tap switches exchanged in the schematic and the drawn divider, so GAIN low selects a gain of 20 | the own row `switch_gain10` (19.86 to 19.89 V/V at every corner) |
| `bit4_steered_as_sign` | `signoff/mautrim.toml` | the trim DAC's bit 4 steered like the sign bit in its netlist writer and its drawing, which moves the model's bit 4 weight from +16 to -16 steps | the own row `model_bit_weights` (32 steps) |
| `start_as_level` | `signoff/mautrim.toml` | the trim logic taking start as a level while idle | the `logic_bench` row (22 failures) |
| `pair_drain_on_a` | `signoff/mautrim_core.toml` | one drain strip of M1 taken to A's track in the drawing | LVS (M1 and M2 unmatched) |
| `trimdac_unit_on_wrong_bit` | `signoff/mautrim_trimdac.toml` | both strings of one bit-4 unit joined to the bit-3 line in the drawing | LVS (the bit lines hold 30 and 18 devices against 32 and 16) |
| `divider_tap_from_wrong_unit` | `signoff/mautrim_divider.toml` | the gain-10 tap T2 taken from one unit higher up the string in the drawing | LVS (the merged resistors' lengths differ) |
| `trim_tracks_crossed` | `signoff/mautrim_macro.toml` | the pins TRIM0 and TRIM1 on each other's tracks in the drawn top, so TRIM0 drives the DAC's bit 1 | LVS (the DAC's bit 0 and bit 1 nets wired differently) |

All eight were caught in the sign-off runs of Results.

A whole CI run took 36 minutes 6 seconds (2166 s) on this 8-core machine, measured once on
2026-12-26 on revision a6f2a29, with nothing else running: `.ci/run` in a clean clone with an empty
HOME and `CI=true`, with a copy of the locked limits beside the clone, as CI has them. That is over
the aim of 30 minutes. It built the three drawn leaves and the top cell, checked and extracted them,
wrote the routed top and the LEF, took the trim logic through the stock flow, ran the 526 unit tests
(98 s), and ran the five sign-off configurations: the spec check of `signoff/mautrim.toml` took
1309 s, with the trim samples and corners side by side, and its four planted faults 367 s; the spec
check of `signoff/mautrim_macro.toml`, with THD on the flat extraction at every corner, took 289 s;
the core's, the divider's and the trim DAC's own configurations took under 10 s each, and every
configuration's lock check passed against the locked limits. The same checks had taken 1033 s in
all on revision 7bd83ce (614 s, 138 s and 142 s, and 63 s for the unit tests). Each part took 1.6
to 2.7 times as long with the same benches, runs and steps, which points at the machine rather than
the design. Summed over its run folders by their file times, the spec check's simulations took about
9,200 s of one core, most of it in the `thd` (3,080 s), `cosim` (2,400 s), `supply` (1,100 s) and
`trim` (970 s) benches. Four configurations ended in SIGNOFF PASS;
`signoff/mautrim_macro.toml` ended in SIGNOFF OPEN on its area row alone, which `signoff/pending`
lists with its figure. The trim rows' gains in that run were those of Trim above, to the digits
shown, and `view_search` read 0.

## Operating point

Every device that carries signal current is in saturation at every corner, at rest and at both peaks
of the 1.0 Vpp swing. The least margin is 0.100 V of VDS - Vdsat, in M6 at OUT = 1.4 V at ss_hot. The
trim DAC's switches, its inverters, its dummy strings and the lower devices of each unit string, and
the divider's tap switches and their inverter, sit in triode or off by design. The figures come from
`make oppoint` on revision 809eb6d, which runs `signoff sim signoff/mautrim.toml op --schematic` at every corner, so they
are from the schematic. The extraction adds capacitance only,
so it leaves the operating point as it is. For the peaks, a DC step on INP steers OUT to 0.4 V and
1.4 V within 2 mV.

| corner | at rest (V) | device | OUT = 0.4 V (V) | device | OUT = 1.4 V (V) | device | Rz gm6 |
|---|---|---|---|---|---|---|---|
| tt | +0.219 | xcore.xota.xm5a | +0.177 | xcore.xota.xm5a | +0.262 | xcore.xota.xm5a | 3.42 |
| ss_cold | +0.193 | xcore.xota.xm5a | +0.150 | xcore.xota.xm5a | +0.135 | xcore.xcs.xm6 | 4.69 |
| ss_hot | +0.204 | xcore.xota.xm5a | +0.162 | xcore.xota.xm5a | +0.100 | xcore.xcs.xm6 | 3.60 |
| ff_cold | +0.230 | xcore.xota.xm5a | +0.188 | xcore.xota.xm5a | +0.273 | xcore.xota.xm5a | 3.38 |
| ff_hot | +0.201 | xcore.xota.xm4 | +0.191 | xcore.xota.xm4 | +0.210 | xcore.xota.xm4 | 2.62 |

The device table holds the core at tt, at rest. Every device, the trim DAC's 664 among them, is in
the operating-point report (`doc/operating-point.md`).

| device | model | ID (uA) | gm/ID (1/V) | VDS (V) | Vdsat (V) | VDS - Vdsat (V) |
|---|---|---|---|---|---|---|
| bias M0 | nfet_01v8 | 10.11 | 13.2 | 0.696 | 0.135 | +0.560 |
| ota M1 | nfet_01v8_lvt | 9.823 | 19.2 | 0.905 | 0.079 | +0.827 |
| ota M2 | nfet_01v8_lvt | 9.82 | 19.2 | 0.922 | 0.079 | +0.843 |
| ota M3 | pfet_01v8_lvt | 10.62 | 13.7 | 0.540 | 0.112 | +0.428 |
| ota M4 | pfet_01v8_lvt | 10.6 | 13.8 | 0.523 | 0.112 | +0.411 |
| ota M5a, M5b | nfet_01v8 | 9.821 each | 13.2 | 0.354 | 0.135 | +0.219 |
| cs M6 | pfet_01v8_lvt | 102.5 | 14.2 | 0.899 | 0.102 | +0.796 |
| cs M7a to M7j | nfet_01v8 | 10.25 each | 13.1 | 0.901 | 0.135 | +0.766 |

M3 and M4 carry about 0.8 uA more than M1 and M2, which is the trim DAC's share at code 0. Rz gm6
stays above 1.5 at every corner, so the nulling zero stays in the left half-plane.

## Design

Devices are sized from gm/ID tables (`mautrim/tables/`, generated by `mautrim/gmid.py` from ngspice
sweeps at the five corners), and each device line in `spice/` gives the gm/ID and length that it was
read at. The main choices:

| block | sizing |
|---|---|
| input pair | nfet_01v8_lvt, W/L = 46/3, gm/ID 19, 138 um^2 a side |
| mirror | pfet_01v8_lvt, W/L = 61/1.5, gm/ID 14 |
| tail, sink, bias | nfet_01v8 units of W/L = 8/2 on the NB line: 10 uA bias, 20 uA tail, 100 uA sink |
| second stage | pfet_01v8_lvt, W/L = 704/1.5 in 32 fingers, gm/ID 14.2 and gm6 about 1.45 mS at tt (`make oppoint`, schematic) |
| compensation | Cc about 2.6 pF (36 um x 36 um MIM), Rz about 2.35 kOhm of res_high_po (1.41 um x 9 um) |
| divider | twenty units of about 10 kOhm res_high_po (1.41 um x 42.5 um), a dummy at each end, taps T2 and T1 two and one units above VREF |
| gain switch | a transmission gate from each tap to INN, nfet_01v8_lvt 5/0.15 and pfet_01v8_lvt 10/0.35 with INN on the shared middle strip, one minimum inverter from GAIN |
| trim DAC | 63 unit sinks of about 25 nA, each two strings of five nfet_01v8 at 0.42/18 on NB, the smallest shape in the sweep of unit shapes (document "Trim DAC unit shapes") that holds 20 nA to 30 nA at 27 C over process and supply, Iu/gm1 within 0.075 %/C and a sigma of 1 %, steered by nfet_01v8_lvt switches |

The first-stage lengths were raised for DC gain (design note "Open-loop gain 4 dB short with short
channels"). The mirror pole, read from the impedance of X with the loop open (`signoff sim
signoff/mautrim.toml loop mirror --corner tt,ss_cold,ss_hot,ff_cold,ff_hot` on revision 6a88b51, on
the extracted leaves with the drawn routing), then sits at 4.49 to 6.57 times the unity-gain
bandwidth of the same run, whose bandwidths are those of Results:

| corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| mirror pole (MHz) | 56.5 | 75.2 | 49.2 | 70.0 | 44.3 |
| over the bandwidth | 5.50 | 6.57 | 5.80 | 5.34 | 4.49 |

That is below the plan's 5 times at ff_hot alone, and the phase margin, which the low ratio costs,
holds its row at every corner.

M6 has the mirror's length of 1.5 um. At the top of the swing, with 1.62 V, only 0.22 V is left across
it, and its output conductance there set the worst THD of the first cut (-69.5 dB at ff, 85 C and
1.62 V). At 1.5 um its gm/gds is about 90 against about 60 at 1 um (the gm/ID tables at gm/ID 14).
The wider gate on A is paid for with Cc of 2.6 pF and Rz of 9 um. On the extracted core, in the
sign-off run of Results (revision cdb800b) and `make crossings` (revision 4677e75), they hold the
phase margin at 61.3 degrees or more and the gain margin at 11.5 dB or more over the corners and
crossings, and cost about 20 % of the bandwidth. ss_hot gives 8.47 MHz and the crossing with low
resistors and high capacitors 8.15 MHz, against the plan's budget of 10 MHz (the row is 7 MHz). M6 runs 16 % below the mirror's current density, so its
VSG is close to M4's and tracks it over temperature. The design notes "Wider M6 at L = 1 um bought
little THD" and "Phase margin taken back by Rz alone left a shelf in the loop gain" give the sizes
that were tried first.

The noise figure includes the 1 kOhm source. The divider's share at a gain of 10 is 4kT times the
18.6 kOhm that INN sees at tt (the `divider` bench on revision cdb800b, switch included), about
17.6 nV/rtHz by hand, of the model's white floor of 26.4 nV/rtHz in the sign-off run of Results.
That the poly resistors make noise in `.noise` shows in the same run: with GAIN high INN sees
10.0 kOhm, and the input noise at tt falls from 9.77 uVrms to 9.02 uVrms.

### Gain switch

The divider keeps the ten-unit divider's 193 kOhm by the sheet (201 kOhm with the heads at tt) and
its width, and its units are half as long, so either gain is a count of equal units. INN is the gate
of M1, so no DC current flows through the tap switch, its on-resistance sets no gain error, and the
string is never broken. What the switch adds is its thermal noise and a pole with the capacitance of
INN. At ss, -40 C and 1.62 V the nfet's source sits 0.9 V above its body and it barely conducts, so
the pfet carries the switch there. The `divider` bench (`signoff sim signoff/mautrim.toml divider
--at gain=0,1`, revision cdb800b, on the extracted leaves with the drawn routing) gives the figures
below. The on-resistance is read on a second divider with OUT and VREF both on the reference, from a
DC current of 100 nA either way into INN. The same divider, driven by an AC current into INN at
1 MHz, gives the capacitance that both switches put on INN, from the current that the on switch's
channel does not carry. The input pole is the -3 dB point of V(INN)/V(OUT) with OUT
driven by a current and INP at rest. The crossover is that of a copy of the amplifier whose loop is
opened at INN, where the divider's output reaches INN through a large inductor and the AC drive
enters through a large capacitor. The bench's arithmetic is checked by a unit test that runs it on a
lumped copy, in which linear stand-ins with a known Ron and known capacitances replace the levels,
and compares every printed figure with its hand value at both gains. The plan budgets 30 fF for the
capacitance that one switch adds to INN; the bench reads the two switches together, on and off with
their wiring, so their sum of at most 29.8 fF holds each one within that budget but is not a figure
of one switch.

| figure | budget | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| tap switch on-resistance at 0.9 V (kOhm) | 1 at tt, 5 at worst | 0.444 | 2.321 | 1.313 | 0.186 | 0.249 |
| both switches' capacitance on INN together, GAIN low (fF) | 30 for one switch (plan) | 29.2 | 24.9 | 29.8 | 28.5 | 29.4 |
| C(INN), GAIN low (fF) | | 490 | 501 | 482 | 504 | 481 |
| input pole, GAIN low (MHz) | | 13.39 | 11.03 | 11.02 | 16.26 | 15.89 |
| loop crossover, GAIN low (MHz) | | 1.017 | 1.058 | 0.823 | 1.319 | 1.026 |
| input pole over the crossover, GAIN low | at least 10 | 13.2 | 10.4 | 13.4 | 12.3 | 15.5 |
| input pole, GAIN high (MHz) | | 20.59 | 16.25 | 16.36 | 25.80 | 25.01 |
| input pole over the crossover, GAIN high | | 40.4 | 30.7 | 39.7 | 39.0 | 48.7 |

The closed-loop -3 dB bandwidth at a gain of 10 lies about 15 % above the crossover (1.23 MHz at
ss_cold), so against it the input pole would sit only 9.0 times higher there. The budget is set
against the crossover, which sets the phase that the pole takes from the loop (about 5 degrees at
ss_cold). The four crossings are in the crossings guide.

The design follows the topology of the articles "Single-ended two-stage op amp, 5T-OTA plus
common-source stage: from hand calculation to layout" (section 3, the nulling resistor) and "Basic
structure: the differential input stage and the common-source stage" (section 2.6, matching of the
pair and mirror), both in Chinese.

## Trim logic

The production search is also the synthesisable block `mautrim_trim_sar` in `logic/`, which the
trim search guide describes (section "Trim logic"). Three command benches of `signoff/mautrim.toml`
judge it. The `logic` bench compiles the self-checking testbench and the reset test with Icarus
Verilog 13 (`iverilog -g2012`) and runs them. The `flow` bench runs `logic/flow.py`, which takes the
block through the stock OpenROAD flow at `$FLOW_HOME` on sky130hd with 2 cores and then times the
routed block in OpenSTA, once with the slow Liberty (ss, 100 C, 1.60 V) and once with the fast one
(ff, -40 C, 1.95 V), under a 100 ns clock and a 5 % derate. The `view` bench runs the search against
the macro's Verilog view (below).

The figures below are from the run `signoff sim signoff/mautrim.toml logic flow --out
build/runs/logic_flow_3` of 2026-12-25, which took 84 s, almost all of it in the flow. The `logic`
figures come from RTL simulation against the linear model of the amplifier in the testbench. The
`flow` figures come from the routed layout, with the wiring extracted by OpenROAD. The sign-off run
of Results (revision cdb800b), with the six start timing cases in the testbench, gave the same
five figures.

| row | limit | figure |
|---|---|---|
| Testbench failures, 28 cases | at most 0 | 0 |
| Unknown outputs after reset, 1436 samples | at most 0 | 0 |
| Routing and antenna violations | at most 0 | 0 |
| Worst setup or hold slack, slow Liberty | at least 0 ns | 0.354 ns (setup 77.97 ns) |
| Worst setup or hold slack, fast Liberty | at least 0 ns | 0.189 ns (setup 79.35 ns) |

Both least slacks are hold-side removal checks of the internal reset at the flops. The flow's own
report, which times both corners together, gives a worst hold slack of 0.175 ns. The routed block has 27 flip-flops
in a die of 3981 um^2. The fault `start_as_level` takes start as a level while the logic is idle and
must fail the `logic_bench` row. The sign-off run of Results caught it with 22 failures of the 28
cases. The shortest delay from rst_n to start and the shortest levels of start are in the trim
search guide, each with its testbench cases.

### Verilog view

`logic/mautrim.v` is the macro's Verilog view for the chip's netlist. Its ports follow the order of
the pin table, with VDD and VSS only under `USE_POWER_PINS`. INP, VREF, IREF and OUT are real
ports, and the body gives OUT = VREF + G (INP - VREF + Vos - code x step) at DC, clipped to the
output swing, with the datasheet's typical figures as its parameters (the datasheet's section
"Verilog view"). The `view` bench (`python3 logic/bench.py view`) lints the view with Verilator
(`--lint-only -Wall`, with and without `USE_POWER_PINS`), compiles it with its power pins in Icarus,
and runs `logic/mautrim_view_tb.sv`, which searches with the trim logic against the view at a gain of
10 and then reads OUT at 20 (trim search guide, section "Trim logic"). A lint warning fails the
bench, as does a missing tool, a compile error, a run that ends early or any unknown value in its
output, and the bench then prints no figure.

| row | limit | figure |
|---|---|---|
| Trim SAR testbench failures against the view, 15 cases (own row `view_search`) | at most 0 | 0 |

The figure is from the run `signoff sim signoff/mautrim.toml view` on revision 5492839, an RTL
simulation in Icarus of the view's model, whose parameters come from the extracted leaves. The lint
gave no warning either way. The patch `tests/faults/view_sign_bit_positive.patch` reads the trim pins
as an unsigned code, so TRIM5 weighs +32. `tests/test_view.py` applies it to a copy of the view, and
in `build/venv/bin/python -m pytest tests/test_view.py` on the same revision the testbench reported
18 failures, in the 7 cases that end on a negative code. It is a test of the bench, not a fault of
the sign-off.

## Model

`mautrim/model.py` is a behavioural model of the amplifier, written as its equations, and
`mautrim/model_bench.py` is the bench that fits its parameters from block runs at the sign-off's
corner. The `model` bench (`python3 -m mautrim.model_bench`) simulates the extracted leaves through
the sign-off's header and netlist, with node A held by a source so
that each stage is seen on its own. Beside those fits it runs the THD bench's own circuit and
transient on the transistors at both gains, each in a batch ngspice of its own, and compares. The
fits are written to `model.json` in the bench's run folder, and `Fit.load` reads them back for the
plots (`thd_against_amplitude`, `thd_against_frequency`, `noise_density`, each at a gain of 10 or 20,
and `offset_against_code`).

| part | fitted from | model |
|---|---|---|
| gain | AC of the loop bench's opened amplifier, DC sweeps of the divider at each tap | A(s) with two poles and a zero, closed as A / (1 + beta A) with the tap's beta |
| offset against code | DAC currents into X and A by code, first stage's zero at A | step 2 Iu / gm1, each bit's weight from its own pin |
| noise | `.noise` of the noise bench's circuit at each gain | white floor and flicker corner, integrated from 10 Hz to 100 kHz |
| distortion | DC sweeps of stage 1 (in vd and the common mode), of stage 2 over OUT - VREF of 0.82 V either way, and of the divider at each tap, AC of node A | harmonic balance of the loop, harmonics 2 to 10, up to 1.6 Vpp |
| drift | the first stage and the DAC at -40 C, 27 C and 85 C, and each share dVos/dVth of M1 to M4 there | offset at code 0 and step against temperature, and the part's own mismatch drift at 3 sigma |
| trim yield | the kit's threshold mismatch over the pair's and the mirror's areas with gm3/gm1, and the DAC unit's sigma from four mismatch runs of 63 units of the DAC's schematic unit | 10,000 parts, seed "mautrim trim yield, ten thousand parts", `mautrim.trim.sar_search` |

Stage 2's harmonics reach the output suppressed by beta gm1 A2 / |G1 + j n w (Cc + CA)|, which the
model gives as 50.9 dB for HD2 at 10 kHz and a gain of 10. The first stage also matters for HD2. The
input common mode moves the tail and with it gm1, which multiplies the first stage's quadrature
current into Cc. Without that term the model read HD2 6.7 dB low (see the design note "Model HD2
without the common mode").

The model follows the tap. Its beta is fitted from the divider at each tap, so the loop gain beta A,
the closed-loop gain, the suppression of the harmonics and the harmonic balance take the tap's
feedback, and its noise is fitted from `.noise` at each gain, because the divider's resistance seen
from INN changes with the tap. The distortion fits cover the whole swing that the datasheet's THD
curve shows. Stage 2 is a Chebyshev series of V(A) against OUT over 0.82 V either way of VREF, of the
lowest degree that follows its sweep within 20 nV at A, and the model refuses any amplitude beyond
its fit's swing (1.6 Vpp at tt) with an error (design note "Model THD beyond its fitted swing").

The figures below come from the model bench of the datasheet run (`make datasheet-plots` on revision
cdb800b, `signoff sim signoff/mautrim.toml model --corner tt`), on the extracted leaves with the drawn
routing. The sign-off run of Results printed the same figures. The bench used 286 s of CPU in the
block fits and 450 s in the two THD transients beside them, while the other datasheet runs and the
sign-off run shared the machine.

| figure | model, gain 10 | transistors, gain 10 | model, gain 20 | transistors, gain 20 |
|---|---|---|---|---|
| THD, 1.0 Vpp at 10 kHz (dB) | -87.05 | -87.66 | -83.31 | -83.81 |
| HD2, HD3 (dB) | -88.37, -92.95 | | -85.79, -87.03 | |
| closed-loop gain at 10 kHz (V/V) | 9.9772 (-0.228 %) | 9.9685 | 19.907 (-0.465 %) | 19.869 |
| input noise, 10 Hz to 100 kHz (uVrms) | 9.66 (floor 26.4 nV/rtHz, corner 3.71 kHz) | 9.77 (ngspice's integral) | 8.92 (floor 23.6 nV/rtHz, corner 4.60 kHz) | 9.02 |
| suppression of stage 2's HD2 (dB) | 50.9 | | 44.9 | |

The THD agreement of 0.61 dB at a gain of 10 meets the specification's 3 dB, and the own row
`model_thd_agreement_gain20` holds the 0.51 dB at 20 to the same 3 dB. Against the `thd` bench at
larger amplitudes (the datasheet's THD curve) the model reads -76.03 dB against -76.18 dB at 1.4 Vpp
and -59.95 dB against -60.42 dB at 1.6 Vpp with GAIN low, and -54.23 dB against -55.20 dB at
1.6 Vpp with GAIN high.

| figure | model |
|---|---|
| trim step (uV) | 269.2 |
| bit weights, TRIM0 to TRIM5 (steps, TRIM5 counting negative) | 1.0005, 2.0007, 4.0009, 8.0009, 16.0000, -31.996 |
| DAC unit sigma (%) | 0.70 |
| untrimmed offset sigma (uV) | 1440 |
| trim yield, uncovered parts | 100 %, 0 of 10,000 (codes -19 to +19, worst residual 171 uV) |
| trimmed drift at code -19 (uV/C) | 3.49, of which 1.32 is the part's own mismatch drift at 3 sigma |

The offset sigma is built from the kit's coefficients and exceeds the 1.29 mV of the 50 trim
samples, so the population's largest correction (code -19, about 5.1 mV) is wider than any sample's.
The unit's sigma is measured, not taken from its area: the kit raises a 0.42 um device's threshold
mismatch about 1.55 times above its area's share, which the formula from gm/ID missed (design
review case T7).

### Drift

The drift is the larger of the two slopes from 27 C out to -40 C and to 85 C of a part trimmed at
27 C and held at its code. Three things move. The amplifier's offset at code 0 moves by +0.67 to
+0.85 uV/C. The step moves by +0.029 %/C from -40 C to 27 C and +0.028 %/C from 27 C to 85 C,
because the DAC's unit current falls with temperature a little more slowly than gm1 of the input
pair (-0.176 %/C against -0.202 %/C cold, -0.140 %/C against -0.166 %/C hot). The part's own
mismatch offset moves too, because the mirror's share of it is its threshold mismatch times gm3/gm1,
which changes with temperature. The bench reads each device's share dVos/dVth from threshold shifts
of its fingers at each temperature (M3 +0.700, +0.681 and +0.684 at -40 C, 27 C and 85 C; the pair's
shares stay within 0.7 % of 1), and with the kit's threshold sigma over each gate area the part's own
drift has a sigma of 0.44 uV/C on the cold side and 0.11 uV/C on the hot side. The model adds it at
3 sigma to each side's slope, whatever the sign of the code (design note "Model drift without the
part's own mismatch").

`drift_uv_per_c` is given at the largest correction that the population needs, code -19, where it
reads 3.49 uV/C, of which 1.32 uV/C is the mismatch term, within the stretch row's 5 uV/C. With the
unit of eleven 1.68/17 devices that came before, the same figure was 5.68 uV/C at code -20 (design
note "Trim DAC unit four times too large").

`make drift` (outside CI) trims fixed-seed transistor samples at 27 C with the production search and
reads their offset at -40 C and 85 C at the same code. Twelve of them ran as `signoff sim
signoff/mautrim.toml drift --corner tt --samples 12` on revision 76e27eb, on the extracted leaves with
the top level's estimated wire loads, before the top cell was drawn. The model never reads them.
`python3 -m mautrim.drift --against-model RUN FIT` compares them with the model of the datasheet run
on that revision, whose figures the run on cdb800b repeated: their slopes differ from the model's drift at their codes without the
mismatch term by a sigma of 0.38 uV/C on the cold side and 0.14 uV/C on the hot side, against the
model's 0.44 and 0.11 uV/C, and every sample's worse slope lies within the model's figure at its
code.

| sample | code | -40 C (uV) | 27 C (uV) | 85 C (uV) | drift, transistors (uV/C) | drift, model at that code (uV/C) |
|---|---|---|---|---|---|---|
| 1 | +3 | -95.9 | -81.7 | -43.2 | 0.66 | 1.75 |
| 2 | +1 | -179.0 | -119.9 | -73.3 | 0.88 | 1.91 |
| 3 | +1 | -0.0 | +18.8 | +61.1 | 0.73 | 1.91 |
| 4 | -8 | +3.6 | +136.2 | +209.0 | 1.98 | 2.62 |
| 5 | +0 | -64.9 | +1.9 | +51.7 | 1.00 | 1.99 |
| 6 | -2 | -158.5 | -122.5 | -71.6 | 0.88 | 2.14 |
| 7 | +5 | -88.9 | -84.3 | -48.7 | 0.61 | 1.59 |
| 8 | +1 | -79.8 | -25.4 | +22.5 | 0.83 | 1.91 |
| 9 | +2 | -4.7 | +14.7 | +54.8 | 0.69 | 1.83 |
| 10 | +8 | +142.7 | +125.5 | +153.2 | 0.48 | 1.35 |
| 11 | -7 | -34.6 | +78.9 | +145.7 | 1.69 | 2.54 |
| 12 | +9 | +148.5 | +101.6 | +123.8 | 0.70 | 1.36 |

### Fault

The planted fault `bit4_steered_as_sign` (in `signoff/mautrim.toml`) makes the trim DAC's netlist
writer steer bit 4 as it steers the sign bit. The `model_dac` bench, which fits the DAC and the first
stage alone, then reads a bit 4 weight of -16 steps, and the own row `model_bit_weights` (at most a
quarter step from each two's complement weight, at tt) must fail. On a patched copy of the project,
`signoff sim signoff/mautrim.toml model_dac --corner tt` read 32.0 steps against 0.014 steps on the
design of that time, and the sign-off run of Results caught it at 32 steps against 0.0036 on the design.
The patch changes the netlist writer, the netlist and the drawn DAC alike, so that the extracted DAC
carries the fault and its own LVS still matches.

## Files

| folder | contents |
|---|---|
| `spice/` | one subcircuit a block, the levels `mautrim_core` and `mautrim` (the schematic that LVS compares), the generated routed top `mautrim_routed.spice` that the benches include, and the trim DAC's netlist writer |
| `layout/` | one gdstk script a drawn cell (core, trim DAC, divider and the top cell `mautrim`), their shared shapes, and the Magic script that writes the macro's LEF |
| `logic/` | the trim logic `mautrim_trim_sar`, its testbench and reset test, the macro's Verilog view `mautrim.v` and the testbench of the logic against it, the runner of the `logic` and `view` benches, and the flow script with its configuration and SDC |
| `benches/` | ngspice decks `loop`, `core_loop`, `mirror`, `thd`, `noise`, `supply`, `switch`, `kick`, `divider`, `slew`, `rejection`, `common_mode`, `trimdac_step`, `divider_ratio` and the generated `op`, the fixtures they share (supplies, trim pins, the GAIN pin, the amplifier opened at INN, the loop measurement), and the `d_cosim` wrapper of the trim logic |
| `mautrim/` | gm/ID tables, THD, offset, switching and kick measurement, the trim search and code sweep, the model and its fitting bench, the datasheet's common-mode range and output swing, the drift run, the co-simulation bench, the trim DAC's code sweep and unit sweep, the crossing runs, the routed top's generator, the operating-point and results reports |
| `signoff/` | the configurations of the amplifier, of the drawn core, trim DAC and divider, and of the drawn macro, the locked copies of the amplifier's and the core's limits, the corners of the other drawn cells, and `pending` |
| `tests/` | unit tests, own inputs in `cases/` (with the generator of the trim logic's cases), deliberate-bug patches in `faults/` (those that a unit test plants in the `divider` bench's measurement lines in `faults/divider_bench/`) |
| `doc/` | the datasheet with its curves in `plots/` and their script, design review, trim search, operating point, crossings, design-failure notes, the trim DAC's unit sweep, the drawn cells' pictures with their script, and the script that reads the pin table from the LEF |

The locked limits in `signoff/mautrim.limits.toml` and `signoff/mautrim_core.limits.toml` are exact
copies of the project's lock and are never edited. `signoff run` compares them.
