# mautrim

mautrim is a trimmed, non-inverting gain-of-10 amplifier for sensor interfaces, delivered as a hard
macro on SKY130 (sky130A). It sits between a bridge or resistive sensor at a 0.9 V common mode and the
2 pF sampling capacitor of an ADC, and runs from 1.62 V to 1.98 V over -40 C to 85 C. Its main figure
is harmonic distortion at a 1.0 Vpp output. The input offset is trimmed in production by a 6-bit signed
current DAC in the first-stage load, set by a successive-approximation search with the inputs shorted.

The core is a two-stage Miller op amp: a five-transistor OTA with an nfet_01v8_lvt pair and a
pfet_01v8_lvt mirror, a pfet_01v8_lvt common-source second stage, and Miller compensation with a
res_high_po nulling resistor in series with a cap_mim_m3_1 capacitor. A divider of ten equal
res_high_po units (nine in Rf, one in Rg) sets the gain and returns to VREF.

```
   IREF --> bias --NB--+--------------+----------------+
                       |              |                |
   INP ----------> ota (5T) --A--> cs (PMOS) ----------+--> OUT --+-- 2 pF (ADC)
                 INN ^   ^ X,A        ^                           |
                     |   |            +---- comp (Rz + Cc) <------+
                     |   +-- trimdac <-- TRIM[5:0]                |
                     +------------- divider (Rf 9 units, Rg 1 unit) -- VREF (0.9 V)
```

## Results

Every figure below is from the schematic (no layout is drawn yet), from the run
`signoff run signoff/mautrim.toml` of 2026-12-25 on this design, as written to
`build/signoff/mautrim/spec/values.csv` and printed by `python3 -m mautrim.report`. Each row is the
specification's. The verdict of that run was SIGNOFF OPEN: every row that has a bench is met, and the
rows of the model and the trim logic, which are not built yet, stand in `signoff/pending`.

| row | limit | unit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| Open-loop DC gain | at least 62 | dB | 70.5 | 70.4 | 70.2 | 71.1 | 68.5 |
| Unity-gain bandwidth, 2 pF | at least 7 | MHz | 13.44 | 14.58 | 10.97 | 17.38 | 13.21 |
| Phase margin, unity gain, 2 pF | at least 55 | deg | 69.7 | 79.9 | 74.5 | 65.2 | 61.2 |
| THD, 1.0 Vpp at 10 kHz | at most -60 | dB | -88.5 | -76.3 | -71.6 | -91.8 | -82.8 |
| Closed-loop gain at 10 kHz | 9.8 to 10.2 | V/V | 9.9611 | 9.9607 | 9.9591 | 9.9616 | 9.9524 |
| Input noise, 10 Hz to 100 kHz | at most 40 | uVrms | 9.71 | 8.54 | 11.26 | 8.00 | 10.59 |
| Supply current | at most 200 | uA | 133.8 |  |  |  |  |
| V(OUT) - V(VREF) after power-up | at most 50 | mV | 0.54 | 0.79 | 1.71 | 0.81 | 0.07 |

The corners are those of the sign-off: tt (1.8 V, 27 C), ss_cold and ss_hot (1.62 V, -40 C and 85 C,
high resistors and capacitors), ff_cold and ff_hot (1.98 V, -40 C and 85 C, low resistors and
capacitors). The supply current includes the 10 uA of IREF, which the bench feeds from VDD.

### Trim

The trim rows run 50 fixed-seed mismatch samples at tt, one ngspice instance a sample. The
untrimmed offset is the offset at code 0.

Over the 50 samples the untrimmed offset had a mean of -432 uV and a sigma of 1138 uV, from -2824 uV
to 1867 uV. The trimmed offset was at most 128.2 uV (limit 250 uV), and the range covered the offset
in every sample.

| sample | untrimmed (uV) | code | trimmed (uV) | sample | untrimmed (uV) | code | trimmed (uV) |
|---|---|---|---|---|---|---|---|
| 1 | -683 | -3 | 83.2 | 26 | -1445 | -6 | 81.9 |
| 2 | -878 | -4 | 105.0 | 27 | -1954 | -8 | 59.8 |
| 3 | -2099 | -8 | 53.6 | 28 | -120 | +0 | 119.8 |
| 4 | -594 | -2 | 94.1 | 29 | -104 | +0 | 103.9 |
| 5 | -275 | -1 | 37.4 | 30 | 82 | +0 | 82.2 |
| 6 | -1831 | -7 | 48.1 | 31 | 29 | +0 | 29.1 |
| 7 | -365 | -1 | 123.2 | 32 | 1346 | +5 | 82.6 |
| 8 | 1405 | +6 | 79.5 | 33 | 1204 | +5 | 69.0 |
| 9 | -772 | -3 | 11.8 | 34 | -401 | -2 | 102.8 |
| 10 | -165 | -1 | 78.3 | 35 | -2122 | -8 | 118.6 |
| 11 | 65 | +0 | 65.4 | 36 | 587 | +2 | 83.0 |
| 12 | 166 | +1 | 86.7 | 37 | -1141 | -5 | 77.0 |
| 13 | 1443 | +6 | 79.7 | 38 | -1358 | -5 | 62.0 |
| 14 | -1725 | -7 | 1.7 | 39 | 920 | +4 | 82.5 |
| 15 | -984 | -4 | 20.3 | 40 | -863 | -3 | 95.2 |
| 16 | -2436 | -10 | 66.4 | 41 | -832 | -3 | 112.1 |
| 17 | -871 | -4 | 128.2 | 42 | 1867 | +8 | 120.3 |
| 18 | -1531 | -6 | 24.3 | 43 | -1908 | -8 | 77.5 |
| 19 | -801 | -3 | 68.5 | 44 | -925 | -4 | 95.0 |
| 20 | -2824 | -11 | 74.1 | 45 | 916 | +4 | 84.4 |
| 21 | 478 | +2 | 31.4 | 46 | 968 | +4 | 36.2 |
| 22 | 242 | +1 | 13.8 | 47 | -261 | -1 | 11.5 |
| 23 | 455 | +2 | 52.5 | 48 | 1311 | +5 | 38.0 |
| 24 | 157 | +1 | 95.4 | 49 | -58 | +0 | 57.8 |
| 25 | -2159 | -9 | 116.6 | 50 | -780 | -3 | 46.6 |

The untrimmed sigma of 1.14 mV is below the 2 mV that the trim range was set for, so the range of
about +-8 mV covers more than 6 sigma. The mean of -432 uV holds the half step that code 0 leaves
(about -126 uV). Over the 50 samples the step was 248 uV to 256 uV input-referred (the full range
divided by 63), so the comparator's threshold of half a 250 uV step sits close to half the real step.

## Use

You need the tools below on PATH. `.ci/run` installs the rest (make, patch and a Python virtual
environment with the packages of `requirements.txt`).

| tool | use |
|---|---|
| `signoff` | the project's sign-off command; only its verdict SIGNOFF PASS is signed off |
| ngspice 45 with libngspice | every simulation; the trim bench drives the library through ctypes |
| sky130A under `$PDK_ROOT` | device models, from `libs.tech/combined` |
| Python 3.11 | gm/ID tables, measurement, trim search, reports |

Two commands cover normal work:

```
make          # the whole amplifier at typical: loop, thd, noise, supply and the 50 trim samples
make test     # unit tests, signoff run on each configuration, then signoff/pending
```

`make test` ends with the sign-off's own verdict and the open list. The last line of `signoff run` is the verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`, which `make test` prints. Other targets are `make trim` (the production trim
search on 50 samples), `make tables` (the gm/ID tables), `make generated` (every generated source) and
`make oppoint` (the operating point of every device).

A whole CI run (`.ci/run` in a clean clone, with an empty HOME) took 1 minute 58 seconds on this 8-core
machine, measured once on 2026-12-25. The trim samples and corners run side by side.

## Operating point

Every device that carries signal current is in saturation at every corner, with at least 0.19 V of
VDS - Vdsat (the tail, at ss_cold). The trim DAC's switches, its inverters and the lower devices of
each unit stack sit in triode or off by design. The table holds the core's devices at tt from `make oppoint`, which runs
`signoff sim signoff/mautrim.toml op --schematic` at every corner. The trim DAC's 402 devices, and
the least margin at each corner, are in `doc/operating-point.md`.

| device | model | ID (uA) | gm/ID (1/V) | VDS (V) | Vdsat (V) | VDS - Vdsat (V) |
|---|---|---|---|---|---|---|
| bias M0 | nfet_01v8 | 10.11 | 13.2 | 0.696 | 0.135 | +0.560 |
| ota M1 | nfet_01v8_lvt | 9.81 | 19.2 | 0.906 | 0.079 | +0.827 |
| ota M2 | nfet_01v8_lvt | 9.83 | 19.2 | 0.911 | 0.079 | +0.832 |
| ota M3 | pfet_01v8_lvt | 10.58 | 13.8 | 0.539 | 0.112 | +0.428 |
| ota M4 | pfet_01v8_lvt | 10.57 | 13.8 | 0.535 | 0.112 | +0.423 |
| ota M5a, M5b | nfet_01v8 | 9.82 each | 13.2 | 0.354 | 0.135 | +0.219 |
| cs M6 | pfet_01v8_lvt | 102.5 | 13.3 | 0.900 | 0.108 | +0.793 |
| cs M7a to M7j | nfet_01v8 | 10.25 each | 13.1 | 0.899 | 0.135 | +0.764 |

M3 and M4 carry about 0.75 uA more than M1 and M2, which is the trim DAC's share at code 0.

| corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Rz gm6 | 2.70 | 3.72 | 2.81 | 2.70 | 2.06 |

Rz gm6 stays above 1.5 at every corner, so the nulling zero stays in the left half-plane.

## Design

Devices are sized from gm/ID tables (`mautrim/tables/`, generated by `mautrim/gmid.py` from ngspice
sweeps at the five corners), and each device line in `spice/` gives the gm/ID and length that it was
read at. The main choices:

| block | sizing |
|---|---|
| input pair | nfet_01v8_lvt, W/L = 46/3, gm/ID 19, 138 um^2 a side |
| mirror | pfet_01v8_lvt, W/L = 61/1.5, gm/ID 14 |
| tail, sink, bias | nfet_01v8 units of W/L = 8/2 on the NB line: 10 uA bias, 20 uA tail, 100 uA sink |
| second stage | pfet_01v8_lvt, W/L = 352/1, gm/ID 13.3, gm6 about 1.35 mS |
| compensation | Cc about 2 pF (32 um x 32 um MIM), Rz about 2 kOhm of res_high_po |
| divider | ten units of about 20 kOhm res_high_po (1.41 um x 85 um), a dummy at each end |
| trim DAC | 63 unit sinks of about 24 nA, each a stack of six nfet_01v8 on NB, steered by nfet_01v8_lvt switches |

The first-stage lengths were raised for DC gain (see `doc/failures/`), so the mirror pole sits near
3 times the unity-gain bandwidth rather than 5 times. The `loop` bench still shows at least 61.7
degrees of phase margin, with the top level's wire loads on every net between blocks.

The noise figure includes the 1 kOhm source. The divider's share, 4kT(Rf || Rg) at 18 kOhm, is about
17 nV/rtHz of the 27 nV/rtHz white floor at 100 kHz in the tt run of the `noise` bench of that
sign-off run, so the poly
resistors make noise in `.noise`.

The design follows the topology of the articles "Single-ended two-stage op amp, 5T-OTA plus
common-source stage: from hand calculation to layout" (section 3, the nulling resistor) and "Basic
structure: the differential input stage and the common-source stage" (section 2.6, matching of the
pair and mirror), both in Chinese.

## Files

| folder | contents |
|---|---|
| `spice/` | one subcircuit a block, the levels `mautrim_core` and `mautrim`, and the trim DAC's netlist writer |
| `benches/` | ngspice decks `loop`, `thd`, `noise`, `supply` and the generated `op`, with the fixtures they share (supplies, trim pins) |
| `mautrim/` | gm/ID tables, THD and offset measurement, the trim search, the operating-point and results reports |
| `signoff/` | the configuration, the locked copy of the limits, and `pending` |
| `tests/` | unit tests, own inputs in `cases/`, deliberate-bug patches in `faults/` |
| `doc/` | design review, trim search, operating point and design-failure notes |

The locked limits in `signoff/mautrim.limits.toml` are an exact copy of the project's lock and are
never edited. `signoff run` compares them.
