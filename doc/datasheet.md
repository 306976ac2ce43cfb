# mautrim datasheet

mautrim is a non-inverting amplifier with a gain of 10 or 20, selected by its GAIN pin, delivered as
a hard macro on SKY130 (sky130A). You place it between a bridge or resistive sensor and the sampling
capacitor of an ADC. Its input sits at the sensor's common mode of 0.9 V, and its output swings
1.0 Vpp about the same reference with low distortion at either gain. The input offset is trimmed once
in production by a 6-bit signed code on six pins, which a small successive-approximation controller
(`mautrim_trim_sar`) finds with the inputs shorted and GAIN low. The same code holds at both gains.

## Block diagram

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

The core is a two-stage Miller op amp. The first stage is a five-transistor OTA with an
nfet_01v8_lvt input pair and a pfet_01v8_lvt mirror, and the second is a pfet_01v8_lvt common-source
stage. Miller compensation uses a 2.6 pF cap_mim_m3_1 capacitor in series with a res_high_po nulling
resistor. The feedback divider is twenty equal res_high_po units of about 10 kOhm from OUT to VREF,
so the gain is set by a count of units. A transmission gate joins INN to the tap two units above VREF
while GAIN is low (gain 10), and another joins it to the tap one unit above VREF while GAIN is high
(gain 20). INN is a gate, so the switches carry no DC current and their on-resistance sets no gain
error. The trim DAC steers 63 equal current units of about 24 nA between the two load nodes of the
first stage.

## Pins

| pin | direction | description |
|---|---|---|
| VDD | supply | 1.62 V to 1.98 V |
| VSS | supply | ground, also the substrate tie |
| INP | input | non-inverting input, from the sensor at 0.9 V common mode |
| VREF | input | 0.9 V mid-rail reference. The feedback divider returns here and draws up to 2.5 uA of signal current. Drive it from a source of at most 10 Ohm, as every run here does. A higher resistance adds to the divider's lower leg and lowers the gain. |
| OUT | output | amplifier output, for a 2 pF load |
| IREF | input | 10 uA bias current, fed from VDD. It flows to VSS through the bias diode. |
| TRIM0 to TRIM5 | input | trim code in two's complement, TRIM5 the sign. CMOS levels to VDD and VSS, static once trimmed. |
| GAIN | input | gain select, low for 10 and high for 20. A CMOS level to VDD and VSS, held low while the trim search runs. |

Each pin of the drawn macro is a rectangle of metal at its edge, as the LEF abstract gives it
(`make lef`, read by `doc/pin_table.py`), in um from the macro's lower left corner. VSS is the outer
ring's two vertical sides and VDD the inner ring's, on met4 over the whole height, so that a chip's
met4 and met5 power straps reach them. Signal pins sit by function: INP and IREF on the left, TRIM0
to TRIM5 at the bottom, and VREF, OUT and GAIN on the right, at least 10 um apart.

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

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply VDD | 1.62 | 1.8 | 1.98 | V |
| temperature | -40 | 27 | 85 | C |
| reference VREF | | 0.9 | | V |
| VREF source resistance | | | 10 | Ohm |
| bias current IREF | | 10 | | uA |
| load capacitance on OUT | | 2 | | pF |
| sensor source impedance | | 1 | | kOhm |
| output voltage, 1.0 Vpp about VREF | 0.4 | | 1.4 | V |

## Electrical characteristics

Unless a row says otherwise, GAIN is low (gain 10), VREF is 0.9 V, IREF is 10 uA, OUT carries 2 pF,
the sensor's source impedance is 1 kOhm and the trim code is 0. Minimum and maximum are taken over the
five sign-off corners, which pair the process with the supply and temperature extremes (tt at 1.8 V
and 27 C; ss at 1.62 V with high resistors and capacitors, and ff at 1.98 V with low ones, each at
-40 C and 85 C). Typical is tt. The source column says whether a figure comes from the drawn and
extracted leaves (the core, the trim DAC and the divider, each extracted by Magic, with the drawn top
cell's extracted routing between them), from the schematic alone, or from the model. The run column names one of the runs listed under "Runs" below.

| parameter | conditions | min | typ | max | unit | source | run |
|---|---|---|---|---|---|---|---|
| closed-loop gain | 10 kHz, 1.0 Vpp output | 9.960 | 9.969 | 9.969 | V/V | extracted leaves | sign-off |
| closed-loop gain, DC | GAIN low, INP stepped by 40 mV | 9.966 | 9.974 | 9.974 | V/V | extracted leaves | sign-off |
| closed-loop gain, DC, over mismatch | tt, 50 mismatch samples at the code found, INP stepped by 40 mV; typical is the mean, sigma 0.020 | 9.925 | 9.971 | 10.020 | V/V | extracted leaves | trim |
| total harmonic distortion | 1.0 Vpp output at 10 kHz, centred at 0.9 V | | -87.7 | -75.7 | dB | extracted leaves | sign-off |
| total harmonic distortion | as above, ff at 85 C and 1.62 V | | | -73.3 | dB | extracted leaves | sign-off |
| total harmonic distortion | 1.2 Vpp output at 10 kHz, tt process, 27 C, 1.8 V and 1.62 V |  | -84.0 | -63.5 | dB | extracted leaves | datasheet |
| total harmonic distortion | 1.6 Vpp output at 10 kHz, tt process, 27 C, 1.8 V |  | -60.4 |  | dB | extracted leaves | datasheet |
| output swing for THD of -60 dB | 10 kHz, centred at 0.9 V, VDD 1.62 V, tt, ss_cold and ss_hot | 1.21 | 1.24 | 1.29 | Vpp | extracted leaves | datasheet |
| open-loop DC gain | divider and 2 pF as load | 69.0 | 71.2 | 71.3 | dB | extracted leaves | loop |
| unity-gain bandwidth | unity-gain loop, 2 pF | 8.47 | 10.26 | 13.11 | MHz | extracted leaves | sign-off |
| phase margin | unity-gain loop, 2 pF | 61.8 | 71.1 | 82.4 | deg | extracted leaves | sign-off |
| gain margin | unity-gain loop, 2 pF | 11.9 | 13.7 | 13.7 | dB | extracted leaves | sign-off |
| input noise | 10 Hz to 100 kHz, 1 kOhm source included | 8.0 | 9.8 | 11.4 | uVrms | extracted leaves, .noise | sign-off |
| input noise density, white floor | tt | | 26.4 | | nV/rtHz | model | datasheet |
| flicker noise corner | tt | | 3.7 | | kHz | model | datasheet |
| supply current | tt, IREF included | | 133.9 | | uA | extracted leaves | sign-off |
| output settling after power-up | V(OUT) - V(VREF), 10 us supply ramp | | 1.3 | 2.7 | mV | extracted leaves | sign-off |
| settling after the ADC's kick, to within 0.22 mV | 2 pF reset to VREF and joined to OUT through 200 Ohm, the slower of OUT at 1.4 V and 0.4 V | 0.47 | 0.59 | 0.70 | us | extracted leaves | datasheet |
| slew rate, rising | INP stepped to VREF + 0.3 V, OUT from 0.4 V, mean slope from 0.6 V to 1.2 V | 6.17 | 6.88 | 7.72 | V/us | extracted leaves | datasheet |
| slew rate, falling | INP stepped to VREF - 0.3 V, OUT from 1.4 V, mean slope from 1.2 V to 0.6 V | 5.79 | 6.50 | 7.23 | V/us | extracted leaves | datasheet |
| fastest slope of a 1 V output step, rising | OUT from 0.4 V to 1.4 V | 4.04 | 4.81 | 5.83 | V/us | extracted leaves | datasheet |
| fastest slope of a 1 V output step, falling | OUT from 1.4 V to 0.4 V | 4.18 | 5.02 | 6.09 | V/us | extracted leaves | datasheet |
| PSRR from VDD | 1 kHz, referred to the input | 74.1 | 75.4 | 76.3 | dB | extracted leaves | datasheet |
| PSRR from VDD | 100 kHz, referred to the input | 38.9 | 40.7 | 43.0 | dB | extracted leaves | datasheet |
| PSRR from VSS | 1 kHz, referred to the input | 84.3 | 86.3 | 88.3 | dB | extracted leaves | datasheet |
| PSRR from VSS | 100 kHz, referred to the input | 47.5 | 49.4 | 51.4 | dB | extracted leaves | datasheet |
| CMRR | 1 kHz, INP and VREF moved together | 76.1 | 78.2 | 78.7 | dB | extracted leaves | datasheet |
| CMRR | 100 kHz, INP and VREF moved together | 42.9 | 44.7 | 47.1 | dB | extracted leaves | datasheet |
| input common-mode range, lower end | VREF with INP at VREF, the loop's rows held | 0.50 | 0.54 | 0.59 | V | extracted leaves | loop |
| input common-mode range, upper end | as above | 1.40 | 1.60 | 1.79 | V | extracted leaves | loop |
| untrimmed input offset | tt, 50 mismatch samples, code 0 | -2576 | -158 (mean), 1288 (sigma) | 2574 | uV | extracted leaves | sign-off |
| trimmed input offset, magnitude | tt, 50 mismatch samples, production search | | | 143.9 | uV | extracted leaves | sign-off |
| trimmed input offset, magnitude | tt, 3 mismatch samples, trim logic on the transistors | | | 119.9 | uV | extracted leaves, RTL in Icarus | sign-off |
| trim step | tt, input-referred |  | 266.1 |  | uV | extracted leaves | datasheet |
| trim step error | tt, worst single step |  | 0.8 |  | % of a step | extracted leaves | datasheet |
| trimmable offset at code 0 | tt | -8.5 |  | +8.3 | mV | extracted leaves | datasheet |
| trimmed offset drift | trimmed at 27 C, -40 C to 85 C, at code -19, the part's own mismatch drift at 3 sigma included | | | 3.5 | uV/C | model | datasheet |
| trimmed offset drift | 12 mismatch samples, -40 C to 85 C | 0.48 | | 1.98 | uV/C | extracted leaves | drift |
| trim yield | 10,000 parts, within 250 uV after trim | | 100 | | % | model | datasheet |
| trim search time | 10 MHz clock, start to done | | | 38.7 | us | RTL | trim logic guide |

### Gain of 20

With GAIN high the same conditions hold, and the input amplitude of the distortion rows is halved so
that OUT still swings 1.0 Vpp. The trimmed offset is measured at the code that the search found with
GAIN low, in the same run.

The gain spreads with the divider's mismatch: at 20 one unit of the string sets it against the other
nineteen, at 10 two units against eighteen. Over the 50 mismatch samples of the trim run the DC gain
spread with sigma 0.27 % at 20 and 0.20 % at 10, which puts the matching of one unit at about 0.28 %
to 0.30 % (the divider's netlist gives the arithmetic). The mean at 20 lies 5.3 sigma above 19.6 V/V
and the lowest sample 3.6 sigma. The rows over mismatch in this table and the gain-10 table give the
range.

| parameter | conditions | min | typ | max | unit | source | run |
|---|---|---|---|---|---|---|---|
| closed-loop gain | 10 kHz, 1.0 Vpp output | 19.835 | 19.869 | 19.870 | V/V | extracted leaves | sign-off |
| closed-loop gain, DC | GAIN high, INP stepped by 40 mV | 19.860 | 19.892 | 19.893 | V/V | extracted leaves | sign-off |
| closed-loop gain, DC, over mismatch | tt, 50 mismatch samples at the code found with GAIN low, INP stepped by 40 mV; typical is the mean, sigma 0.054 | 19.796 | 19.889 | 20.019 | V/V | extracted leaves | trim |
| total harmonic distortion | 1.0 Vpp output at 10 kHz, centred at 0.9 V | | -83.8 | -69.8 | dB | extracted leaves | sign-off |
| total harmonic distortion | 1.2 Vpp output at 10 kHz, tt process, 27 C, 1.8 V |  | -79.2 |  | dB | extracted leaves | datasheet |
| total harmonic distortion | 1.6 Vpp output at 10 kHz, tt process, 27 C, 1.8 V |  | -55.2 |  | dB | extracted leaves | datasheet |
| output swing for THD of -60 dB | 10 kHz, centred at 0.9 V, VDD 1.62 V, tt, ss_cold and ss_hot | 1.15 | 1.17 | 1.23 | Vpp | extracted leaves | datasheet |
| input noise | 10 Hz to 100 kHz, 1 kOhm source included | 7.5 | 9.0 | 10.5 | uVrms | extracted leaves, .noise | sign-off |
| input noise density, white floor | tt | | 23.6 | | nV/rtHz | model | datasheet |
| flicker noise corner | tt | | 4.6 | | kHz | model | datasheet |
| settling after the ADC's kick, to within 0.22 mV | as at a gain of 10 | 0.81 | 0.99 | 1.15 | us | extracted leaves | datasheet |
| slew rate, rising | INP stepped to VREF + 0.3 V, as at a gain of 10 | 6.18 | 6.90 | 7.73 | V/us | extracted leaves | datasheet |
| slew rate, falling | INP stepped to VREF - 0.3 V, as at a gain of 10 | 5.81 | 6.52 | 7.25 | V/us | extracted leaves | datasheet |
| fastest slope of a 1 V output step, rising | OUT from 0.4 V to 1.4 V | 2.39 | 2.91 | 3.67 | V/us | extracted leaves | datasheet |
| fastest slope of a 1 V output step, falling | OUT from 1.4 V to 0.4 V | 2.42 | 2.99 | 3.77 | V/us | extracted leaves | datasheet |
| PSRR from VDD | 1 kHz, referred to the input | 74.0 | 75.3 | 76.3 | dB | extracted leaves | datasheet |
| PSRR from VDD | 100 kHz, referred to the input | 38.7 | 40.5 | 42.8 | dB | extracted leaves | datasheet |
| PSRR from VSS | 1 kHz, referred to the input | 86.2 | 88.2 | 90.2 | dB | extracted leaves | datasheet |
| PSRR from VSS | 100 kHz, referred to the input | 52.8 | 54.9 | 57.0 | dB | extracted leaves | datasheet |
| CMRR | 1 kHz, INP and VREF moved together | 75.8 | 77.6 | 78.2 | dB | extracted leaves | datasheet |
| CMRR | 100 kHz, INP and VREF moved together | 40.5 | 42.3 | 44.6 | dB | extracted leaves | datasheet |
| trimmed input offset, magnitude | tt, 50 mismatch samples, code found with GAIN low | | | 143.8 | uV | extracted leaves | sign-off |

### Gain switching

GAIN is a static level, but you may change it while the amplifier runs. OUT then moves to the new
gain's level and settles within the times below, which come from the `switch` bench with INP at
VREF + 20 mV, so that OUT moves between 1.1 V and 1.3 V. The tap switch's on-resistance is measured with both its sides at 0.9 V, and the input pole
is the pole that the divider's resistance seen from INN, the switch and the capacitance of INN make
in the feedback path. It is compared with the crossover of the loop gain at the same gain, read on a
copy of the amplifier whose loop is opened at INN (the `divider` bench), not with the closed loop's
-3 dB bandwidth, which lies higher (1.23 MHz against a crossover of 1.06 MHz at ss_cold).

| parameter | conditions | min | typ | max | unit | source | run |
|---|---|---|---|---|---|---|---|
| settling after GAIN rises, to within 1 mV | OUT from 1.1 V to 1.3 V | 1.21 | 1.57 | 1.96 | us | extracted leaves | sign-off |
| settling after GAIN falls, to within 1 mV | OUT from 1.3 V to 1.1 V | 0.55 | 0.73 | 0.91 | us | extracted leaves | sign-off |
| tap switch on-resistance | either switch, both sides at 0.9 V | 0.19 | 0.44 | 2.32 | kOhm | extracted leaves | divider |
| capacitance of both switches on INN | GAIN low | 24.9 | 29.2 | 29.8 | fF | extracted leaves | divider |
| capacitance of INN | GAIN low, input pair, both switches and wiring | 481 | 490 | 504 | fF | extracted leaves | divider |
| input pole | GAIN low | 11.0 | 13.4 | 16.3 | MHz | extracted leaves | divider |
| loop crossover | GAIN low | 0.82 | 1.02 | 1.32 | MHz | extracted leaves | divider |
| input pole over the loop crossover | GAIN low | 10.4 | 13.2 | | | extracted leaves | divider |
| input pole | GAIN high | 16.2 | 20.6 | 25.8 | MHz | extracted leaves | divider |
| input pole over the loop crossover | GAIN high | 30.7 | 40.4 | | | extracted leaves | divider |

### Driving an ADC

The ADC resets its 2 pF sampling capacitor to VREF and, at the start of each tracking phase, joins it
to OUT through its sampling switch. The capacitor and OUT share their charge at once, and the loop
then recharges the capacitor. The `kick` bench models the sampling network as 2 pF reset to VREF and joined to OUT
through 200 Ohm, with 5 ns edges and 100 fF left on OUT for the route to the ADC. Its figure is the
time from the join until the capacitor stays within 0.22 mV of its final value (half an LSB of a
12-bit ADC over 1.8 V), the slower of OUT at 1.4 V and at 0.4 V. The Miller capacitor holds OUT
while the charge is shared, so the capacitor starts within about 10 mV of its final value, and the
loop settles it without ringing (see the curve below). The own row `kick` holds the figure at a gain of 10 to 3 us at every
corner, which suits a 100 kS/s converter that tracks for a third of its cycle. With GAIN high the
closed loop is half as fast, and the figure is about 1.7 times as long.

The slew rate is measured with INP driven 0.3 V past VREF, so that the whole tail current of the
first stage charges the Miller capacitor, and is the mean slope of OUT from 0.6 V to 1.2 V. A 1 V
output step that the sensor asks for does not slew at either gain, because it leaves the input pair
nearly linear, and OUT then moves at the loop's own rate (the fastest-slope rows).

PSRR and CMRR are referred to the input, as the gain from INP to OUT over the gain from the supply or
the common mode to OUT. The divider returns to VREF, so OUT follows VREF by design, and the
common-mode gain is that of V(OUT) - V(VREF) per volt of INP and VREF moved together. Both fall with
the loop gain above a few kHz.

The input common-mode range is the range of VREF, with INP at VREF and OUT resting there, over which
the specification's open-loop DC gain (62 dB), unity-gain bandwidth (7 MHz) and phase margin
(55 degrees) still hold. The bandwidth sets the lower end, where the tail device leaves saturation,
and the DC gain sets the upper end, where OUT nears VDD. Over every corner the range is 0.59 V to
1.40 V, narrowest at 1.62 V.

The output swing is the largest output amplitude at 10 kHz, centred at 0.9 V, at which THD is still
at most -60 dB with VDD at 1.62 V, interpolated in dB between `thd` runs 0.05 Vpp apart. It is
1.21 Vpp or more at a gain of 10 and 1.15 Vpp or more at 20, against the 1.0 Vpp of the
specification.

## Trimming

The offset is trimmed once, with the inputs shorted and GAIN low. You tie INP to VREF through the
sensor's source impedance, and a comparator on the tester reads V(OUT) - V(VREF) against a threshold of -1.25 mV (about
half a trim step below zero, referred to the output). The controller `mautrim_trim_sar` then searches the
code by successive approximation, and you store the code it reports on TRIM0 to TRIM5.

| port | direction | description |
|---|---|---|
| clk | input | 10 MHz |
| rst_n | input | active-low reset. It clears busy and done and sets the code to 0. |
| start | input | a search begins on a rising edge of start. A level held high never restarts it. start must rise at least 300 ns after rst_n, and each of its high and low levels must last at least 100 ns. |
| cmp | input | the comparator's output, high when V(OUT) - V(VREF) is above the threshold |
| trim[5:0] | output | drives TRIM5 to TRIM0. Trial codes while busy, then the final code. |
| busy | output | high while the search runs |
| done | output | high from the end of the search until the next rising edge of start or reset |

Each of the six bits is held for 64 clock cycles (6.4 us), and cmp is sampled 6.2 us after the trial
code was set, which is more than 20 closed-loop time constants. busy rises 200 ns to 300 ns after the
rising edge of start, and done follows 38.4 us later, so a search takes at most 38.7 us. After a
reset you take start low and raise it again, because a start held high across a reset is not an
edge. A start that rises sooner than 300 ns after rst_n, or a pulse or gap of start shorter than a
clock period, can be missed, and done then never rises. The code and done hold until the next rising
edge of start or reset, so a tester may hold start high for the whole test.

The offset is referred to the input, and the tap switch carries no DC current, so the code found with
GAIN low holds with GAIN high. On the 50 mismatch samples of the sign-off run the trimmed offset with
GAIN high was at most 143.8 uV, within 0.8 uV of each sample's offset with GAIN low. Keep GAIN low
while the search runs, because the comparator's threshold is set for a gain of 10.

The search ends on the code nearest to the offset, so the residual is within half a step plus the
DAC's error. A search that ends at -32 or +31 with more than a step of residual is out of range.
The trim DAC's step is about 266 uV at the input, and the range covers offsets of about -8.5 mV to
+8.3 mV at code 0.

The search has been run on the transistors with the controller's RTL in the loop (the `cosim` bench).
Icarus runs `mautrim_trim_sar` inside ngspice, the trim pins are driven through 1 kOhm with 2 ns
edges, and a comparator outside the macro feeds cmp. In the sign-off run done rose at all five
corners, and the three mismatch samples at tt ended on the same codes as the production search
(+3, +1 and +1), with 81.7 uV, 119.9 uV and 18.8 uV left.

## Verilog view

The Verilog view `mautrim.v` gives your chip's netlist the macro's ports in the order of the pin table,
with VDD and VSS only when `USE_POWER_PINS` is defined. INP, VREF and IREF are `input real` ports (V,
V and A), OUT is an `output real` in volts, and TRIM0 to TRIM5 and GAIN are logic inputs. The body is
the amplifier at DC:

```
OUT = VREF + G (INP - VREF + Vos - code x step)
```

where code is the two's complement code on TRIM5 to TRIM0 and G is the DC gain that GAIN selects.
OUT is clipped to the typical output swing for THD of -60 dB, centred at 0.9 V, which is the widest
output that this datasheet gives a figure for. The view has no dynamics, so OUT follows its inputs at
once.

| parameter | default | figure | run |
|---|---|---|---|
| `OFFSET_V` | -158.0e-6 | untrimmed input offset, mean of the 50 mismatch samples at tt (V) | sign-off |
| `STEP_V` | 266.1e-6 | trim step at tt, input-referred (V) | datasheet |
| `GAIN_LOW` | 9.974 | closed-loop gain, DC, GAIN low, tt (V/V) | sign-off |
| `GAIN_HIGH` | 19.892 | closed-loop gain, DC, GAIN high, tt (V/V) | sign-off |
| `SWING_CENTRE_V` | 0.9 | centre of the output swing (V) | datasheet |
| `SWING_LOW_VPP` | 1.24 | output swing for THD of -60 dB, GAIN low, tt at 1.62 V (Vpp) | datasheet |
| `SWING_HIGH_VPP` | 1.17 | output swing for THD of -60 dB, GAIN high, tt at 1.62 V (Vpp) | datasheet |

A real cannot be x, so OUT is not a number (a quiet NaN) while any TRIM or GAIN input is x or z, while
IREF is not above 0 A, or while INP or VREF is not a number. You detect it with `OUT != OUT`, which
holds only for a NaN. A comparator that reads such an OUT with `>` sees false. The instance's real
variable `offset` starts at `OFFSET_V`, and a testbench can set it to model another part.

The trim logic has been run against the view on shorted inputs, with the threshold of Trimming
above, and it ends on the nearest code at a gain of 10 and leaves the same input-referred residual at
20 (the trim search guide, section "Trim logic").

## Curves

Each curve is drawn by `doc/datasheet_plots.py` (`make datasheet-plots`) from its own `signoff
sim` runs, the "datasheet" runs below. The transistor curves use the extracted leaves, with GAIN low
unless a curve says otherwise.

![Loop gain and phase](plots/loop_gain.png)

Open-loop gain and phase with the divider and 2 pF as load, taken as the loop gain in unity-gain
feedback, at tt, at ss_hot (least bandwidth) and at ff_hot (least phase margin). The dashed line
marks 55 degrees of phase margin.

![THD against output amplitude](plots/thd_amplitude.png)

THD at 10 kHz against the output amplitude on the tt process at 27 C. The lines are the model's THD,
HD2 and HD3 at 1.8 V with GAIN low and high, and the points are the transistors' THD from the THD
bench at 0.2, 0.5, 1.0, 1.2, 1.4 and 1.6 Vpp: with GAIN low at 1.8 V and at 1.62 V, and with GAIN
high at 1.8 V. The model's fits cover the whole curve, and it refuses larger amplitudes. HD2 sets the
THD up to about 1.2 Vpp, and HD3 takes over above it as the top of the swing nears the edge of
saturation of M6. At 1.6 Vpp the model reads -59.9 dB against the transistors' -60.4 dB with GAIN
low, and -54.2 dB against -55.2 dB with GAIN high. At 1.62 V that edge is reached sooner, so keep the
output within the swing for -60 dB given above. With GAIN high the loop gain is halved, and the THD
is 3 dB to 6 dB higher at every amplitude.

![Settling after the ADC's kick](plots/kick_settling.png)

The voltage on the 2 pF sampling capacitor against its final value after it is joined to OUT through
200 Ohm, at tt, with OUT at 1.4 V and at 0.4 V and GAIN low and high. The dashed line marks the
0.22 mV band, and the dash-dot line the 3 us of the `kick` row.

![Input noise density](plots/noise_density.png)

Input-referred noise density at tt with the 1 kOhm source, from `.noise` on the transistors, and the
model's white floor with its flicker corner.

![Offset against trim code](plots/offset_codes.png)

Input offset against trim code at tt without mismatch, with the inputs shorted, on the transistors
and in the model, and the model's error below it.

![Offsets of the mismatch samples](plots/offset_samples.png)

Untrimmed offset (code 0) and trimmed offset of the 50 fixed-seed mismatch samples at tt, with the
model's trim yield over 10,000 parts in the title. The dashed lines mark the 250 uV limit.

## Layout

![The drawn macro](layout_macro.png)

The macro is 177.22 um x 164.46 um (29,145.6 um^2), with a VSS ring outside a VDD ring on met4. The
core runs along the top, the trim DAC sits under the core's mirror and the divider under its second
stage. X and A run to the DAC as an equal pair of met3 tracks (2.18 fF and 3.31 fF of routing), INN
crosses on met4 to the core's left edge (16.65 fF, none of it to OUT), and OUT drops from the core's
right edge to the divider's top (5.61 fF), as the extraction of the drawn top gives them
(`spice/mautrim_routed.spice`).

![The drawn core](layout_core.png)

The core (bias, both stages, Cc and Rz) is drawn in one cell of 165.5 um x 49.2 um (8145.3 um^2).
The input pair is a common centroid in two rows with dummies, and the mirror is a common centroid in
its own n-well in which M3 and M4 each hold one end of the row. The bias, tail and sink devices sit
in one row of equal units. X and A leave at the bottom edge as an equal pair, towards the trim DAC.

![The drawn trim DAC](layout_trimdac.png)

The trim DAC is drawn in one cell of 92.65 um x 103.33 um (9574.0 um^2): 126 unit strings and two
dummy strings as diffusion columns under five shared poly bands, each bit's strings spread so that
its centroid is the array's centre, a dummy row above and below, and the switches and inverters
above the array.

![The drawn divider](layout_divider.png)

The divider is drawn in one cell of 47.84 um x 48.93 um (2341.1 um^2): one row of the twenty units
with a dummy at each end and the two units next to VREF in the middle, and the tap switches and the
GAIN inverter at its left end.

Every port of each cell is labelled on metal at an edge. The top cell joins them on fixed tracks, and
its extracted routing capacitance joins the extracted leaves in every figure of the sign-off run
below.

## Runs

| run | command | revision | what it gives |
|---|---|---|---|
| sign-off | `signoff run signoff/mautrim.toml`, SIGNOFF PASS | cdb800b | every row at every corner at both gains, the switch and kick benches, the 50 trim samples, the model bench at tt, the trim logic's benches and flow |
| sign-off of the drawn cells | `signoff run` of `signoff/mautrim_core.toml`, `mautrim_trimdac.toml` and `mautrim_divider.toml`, each SIGNOFF PASS, and of `signoff/mautrim_macro.toml`, SIGNOFF OPEN with its area row open | cdb800b | DRC, LVS, area and each cell's own row, the macro's LEF and its THD on the flat extraction |
| loop | `signoff sim signoff/mautrim.toml loop common_mode --corner tt,ss_cold,ss_hot,ff_cold,ff_hot` | 761486e | the open-loop DC gain and the input common-mode range at every corner, GAIN low, with INP returned through its 1 kOhm to the reference source ahead of VREF's 10 Ohm |
| divider | `signoff sim signoff/mautrim.toml divider --at gain=0,1` | cdb800b | the tap switch's on-resistance, the switches' capacitance, C(INN), the input pole and the loop's crossover at both gains |
| datasheet | `make datasheet-plots` | cdb800b | the curves, the trim code sweep, the model bench at tt at both gains, the THD points against amplitude, the `kick`, `slew` and `rejection` benches at every corner at both gains, and the `thd` bench at 1.62 V about the -60 dB crossing of each gain at tt, ss_cold and ss_hot |
| trim | `make trim` (`signoff sim signoff/mautrim.toml trim --corner tt`) | 3ead90f | the 50 trim samples' DC gain at both gains, at the code that each one's search found |
| drift | `make drift` | 76e27eb | twelve trimmed transistor samples at -40 C, 27 C and 85 C, on the extracted leaves with the top level's estimated wire loads between them, before the top cell was drawn |
| trim logic guide | the trim search guide, section "Trim logic" | | the controller's timing, from its RTL |

The figures were read from each run's own output (`build/signoff/mautrim/spec/values.csv` and the
benches' logs). Every transistor figure but the drift run's uses the extracted leaves with the drawn
top's routing between them. The datasheet run on revision cdb800b gave the same settling, slew,
rejection, swing, THD-against-amplitude, trim step and model figures, to the digits
shown, as the one on revision 76e27eb before it, which had the top level's estimated wire loads in
place of the routing.
