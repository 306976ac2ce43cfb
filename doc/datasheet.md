# mautrim datasheet

mautrim is a non-inverting amplifier with a gain of 10, delivered as a hard macro on SKY130 (sky130A).
You place it between a bridge or resistive sensor and the sampling capacitor of an ADC. Its input
sits at the sensor's common mode of 0.9 V, and its output swings 1.0 Vpp about the same reference with
low distortion. The input offset is trimmed once in production by a 6-bit signed code on six pins,
which a small successive-approximation controller (`mautrim_trim_sar`) finds with the inputs shorted.

## Block diagram

```
   IREF --> bias --NB--+--------------+----------------+
                       |              |                |
   INP ----------> ota (5T) --A--> cs (PMOS) ----------+--> OUT --+-- 2 pF (ADC)
                 INN ^   ^ X,A        ^                           |
                     |   |            +---- comp (Rz + Cc) <------+
                     |   +-- trimdac <-- TRIM[5:0]                |
                     +------------- divider (Rf 9 units, Rg 1 unit) -- VREF (0.9 V)
```

The core is a two-stage Miller op amp. The first stage is a five-transistor OTA with an
nfet_01v8_lvt input pair and a pfet_01v8_lvt mirror, and the second is a pfet_01v8_lvt common-source
stage. Miller compensation uses a 2.6 pF cap_mim_m3_1 capacitor in series with a res_high_po nulling
resistor. The feedback divider is ten equal res_high_po units of about 20 kOhm, nine from OUT to INN
and one from INN to VREF, so the gain is set by a count of units. The trim DAC steers 63 equal current
units of about 24 nA between the two load nodes of the first stage.

## Pins

| pin | direction | description |
|---|---|---|
| VDD | supply | 1.62 V to 1.98 V |
| VSS | supply | ground, also the substrate tie |
| INP | input | non-inverting input, from the sensor at 0.9 V common mode |
| VREF | input | 0.9 V mid-rail reference. The feedback divider returns here and draws up to 2.5 uA of signal current. |
| OUT | output | amplifier output, for a 2 pF load |
| IREF | input | 10 uA bias current, fed from VDD. It flows to VSS through the bias diode. |
| TRIM0 to TRIM5 | input | trim code in two's complement, TRIM5 the sign. CMOS levels to VDD and VSS, static once trimmed. |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply VDD | 1.62 | 1.8 | 1.98 | V |
| temperature | -40 | 27 | 85 | C |
| reference VREF | | 0.9 | | V |
| bias current IREF | | 10 | | uA |
| load capacitance on OUT | | 2 | | pF |
| sensor source impedance | | 1 | | kOhm |
| output voltage, 1.0 Vpp about VREF | 0.4 | | 1.4 | V |

## Electrical characteristics

Unless a row says otherwise, VREF is 0.9 V, IREF is 10 uA, OUT carries 2 pF, the sensor's source
impedance is 1 kOhm and the trim code is 0. Minimum and maximum are taken over the five sign-off
corners, which pair the process with the supply and temperature extremes (tt at 1.8 V and 27 C; ss
at 1.62 V with high resistors and capacitors, and ff at 1.98 V with low ones, each at -40 C and
85 C). Typical is tt. The source column says whether a figure comes from the drawn and extracted
core (with the trim DAC and the divider on their schematic), from the schematic alone, or from the
model. The run column names one of the runs listed under "Runs" below.

| parameter | conditions | min | typ | max | unit | source | run |
|---|---|---|---|---|---|---|---|
| closed-loop gain | 10 kHz, 1.0 Vpp output | 9.960 | 9.968 | 9.968 | V/V | extracted core | sign-off |
| total harmonic distortion | 1.0 Vpp output at 10 kHz, centred at 0.9 V | | -87.8 | -75.7 | dB | extracted core | sign-off |
| total harmonic distortion | as above, ff at 85 C and 1.62 V | | | -73.3 | dB | extracted core | sign-off |
| total harmonic distortion | 1.2 Vpp output at 10 kHz, tt process, 27 C, 1.8 V and 1.62 V | | -84.0 | -63.5 | dB | extracted core | datasheet |
| open-loop DC gain | divider and 2 pF as load | 70.5 | 73.0 | 73.5 | dB | extracted core | sign-off |
| unity-gain bandwidth | unity-gain loop, 2 pF | 8.51 | 10.30 | 13.15 | MHz | extracted core | sign-off |
| phase margin | unity-gain loop, 2 pF | 61.6 | 71.0 | 82.4 | deg | extracted core | sign-off |
| gain margin | unity-gain loop, 2 pF | 11.8 | 13.7 | 13.7 | dB | extracted core | sign-off |
| input noise | 10 Hz to 100 kHz, 1 kOhm source included | 8.0 | 9.7 | 11.3 | uVrms | extracted core, .noise | sign-off |
| input noise density, white floor | tt | | 26.2 | | nV/rtHz | model | sign-off |
| flicker noise corner | tt | | 3.8 | | kHz | model | sign-off |
| supply current | tt, IREF included | | 133.8 | | uA | extracted core | sign-off |
| output settling after power-up | V(OUT) - V(VREF), 10 us supply ramp | | 1.2 | 2.7 | mV | extracted core | sign-off |
| untrimmed input offset | tt, 50 mismatch samples, code 0 | -1846 | 311 (mean), 1126 (sigma) | 2648 | uV | extracted core | sign-off |
| trimmed input offset, magnitude | tt, 50 mismatch samples, production search | | | 130.8 | uV | extracted core | sign-off |
| trimmed input offset, magnitude | tt, 3 mismatch samples, trim logic on the transistors | | | 67.0 | uV | extracted core, RTL in Icarus | sign-off |
| trim step | tt, input-referred | | 258.9 | | uV | extracted core | datasheet |
| trim step error | tt, worst single step | | 1.4 | | % of a step | extracted core | datasheet |
| trimmable offset at code 0 | tt | -8.3 | | +8.0 | mV | extracted core | datasheet |
| trimmed offset drift | trimmed at 27 C, -40 C to 85 C, at code -20 | | | 4.5 | uV/C | model | sign-off |
| trimmed offset drift | 3 mismatch samples, -40 C to 85 C | 0.71 | | 1.68 | uV/C | extracted core | drift |
| trim yield | 10,000 parts, within 250 uV after trim | | 100 | | % | model | sign-off |
| trim search time | 10 MHz clock, start to done | | | 38.7 | us | RTL | trim logic guide |

The model's THD at tt is -87.0 dB (HD2 -88.3 dB, HD3 -93.0 dB), 0.8 dB from the transistors' -87.8 dB
in the same run, and its closed-loop gain is 9.977 V/V. The model's trim step is 261.9 uV, 1.2 %
above the transistors' 258.9 uV, so the model's offset against code departs from the transistors' by
up to about 100 uV at the ends of the range (see the curve below).

## Trimming

The offset is trimmed once, with the inputs shorted. You tie INP to VREF through the sensor's source
impedance, and a comparator on the tester reads V(OUT) - V(VREF) against a threshold of -1.25 mV (about
half a trim step below zero, referred to the output). The controller `mautrim_trim_sar` then searches the
code by successive approximation, and you store the code it reports on TRIM0 to TRIM5.

| port | direction | description |
|---|---|---|
| clk | input | 10 MHz |
| rst_n | input | active-low reset. It clears busy and done and sets the code to 0. |
| start | input | a search begins on a rising edge of start. A level held high never restarts it. |
| cmp | input | the comparator's output, high when V(OUT) - V(VREF) is above the threshold |
| trim[5:0] | output | drives TRIM5 to TRIM0. Trial codes while busy, then the final code. |
| busy | output | high while the search runs |
| done | output | high from the end of the search until the next rising edge of start or reset |

Each of the six bits is held for 64 clock cycles (6.4 us), and cmp is sampled 6.2 us after the trial
code was set, which is more than 20 closed-loop time constants. busy rises 200 ns to 300 ns after the
rising edge of start, and done follows 38.4 us later, so a search takes at most 38.7 us. After a
reset you take start low and raise it again, because a start held high across a reset is not an
edge. The code and done hold until the next rising edge of start or reset, so a tester may hold start
high for the whole test.

The search ends on the code nearest to the offset, so the residual is within half a step plus the
DAC's error. A search that ends at -32 or +31 with more than a step of residual is out of range.
The trim DAC's step is about 259 uV at the input, and the range covers offsets of about -8.3 mV to
+8.0 mV at code 0.

The search has been run on the transistors with the controller's RTL in the loop (the `cosim` bench).
Icarus runs `mautrim_trim_sar` inside ngspice, the trim pins are driven through 1 kOhm with 2 ns
edges, and a comparator outside the macro feeds cmp. In the sign-off run done rose at all five
corners, and the three mismatch samples at tt ended on the same codes as the production search
(-2, +10 and +1), with 67.0 uV, 41.8 uV and 27.4 uV left.

## Curves

Each curve is drawn by `doc/datasheet_plots.py` (`make datasheet-plots`) from its own `signoff
sim` runs, the "datasheet" runs below. The transistor curves use the extracted core with the trim DAC
and the divider on their schematic.

![Loop gain and phase](plots/loop_gain.png)

Open-loop gain and phase with the divider and 2 pF as load, taken as the loop gain in unity-gain
feedback, at tt, at ss_hot (least bandwidth) and at ff_hot (least phase margin). The dashed line
marks 55 degrees of phase margin.

![THD against output amplitude](plots/thd_amplitude.png)

THD at 10 kHz against the output amplitude on the tt process at 27 C. The lines are the model's THD,
HD2 and HD3 at 1.8 V, and the points are the transistors' THD from the THD bench at 0.2, 0.5, 1.0, 1.2
and 1.4 Vpp, at 1.8 V and at 1.62 V. HD2 sets the THD up to about 1.2 Vpp, and HD3 takes over above
it as the top of the swing nears the edge of saturation of M6. At 1.62 V that edge is reached
sooner, so keep the output within 1.0 Vpp at the lowest supply.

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

![The drawn core](layout.png)

The core (bias, both stages, Cc and Rz) is drawn in one cell of 165.5 um x 49.3 um (8156.8 um^2).
The input pair is a common centroid in two rows with dummies, the mirror is interdigitated in its own
n-well, and the bias, tail and sink devices sit in one row of equal units. Every port is labelled on
metal at an edge of the cell. The trim DAC and the divider are not drawn yet, so their figures in
this datasheet come from their schematic.

## Runs

| run | command | revision | what it gives |
|---|---|---|---|
| sign-off | `signoff run signoff/mautrim.toml`, SIGNOFF PASS | 0dc2802 | every row at every corner, the 50 trim samples, the model bench at tt, the trim logic's benches and flow |
| sign-off of the core | `signoff run signoff/mautrim_core.toml`, SIGNOFF PASS | 0dc2802 | DRC, LVS, area and the core's own phase margin |
| datasheet | `make datasheet-plots` | 0dc2802 | the curves, the trim code sweep and the THD points against amplitude |
| drift | `make drift` | 0dc2802 | three trimmed transistor samples at -40 C, 27 C and 85 C |
| trim logic guide | the trim search guide, section "Trim logic" | | the controller's timing, from its RTL |

The figures were read from each run's own output (`build/signoff/mautrim/spec/values.csv` and the
benches' logs). The trim DAC and the divider are not drawn yet, so every transistor figure uses
their schematic, and the top level's estimated wire loads stand in for their wiring.
