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
| Unity-gain bandwidth, 2 pF | at least 7 | MHz | 13.48 | 14.61 | 11.00 | 17.45 | 13.27 |
| Phase margin, unity gain, 2 pF | at least 55 | deg | 70.2 | 80.4 | 75.0 | 65.8 | 61.7 |
| THD, 1.0 Vpp at 10 kHz | at most -60 | dB | -88.5 | -76.3 | -71.6 | -91.8 | -82.7 |
| Closed-loop gain at 10 kHz | 9.8 to 10.2 | V/V | 9.9610 | 9.9606 | 9.9590 | 9.9615 | 9.9522 |
| Input noise, 10 Hz to 100 kHz | at most 40 | uVrms | 9.73 | 8.55 | 11.27 | 8.01 | 10.61 |
| Supply current | at most 200 | uA | 133.9 |  |  |  |  |
| V(OUT) - V(VREF) after power-up | at most 50 | mV | 0.58 | 0.82 | 1.76 | 0.76 | 0.04 |

The corners are those of the sign-off: tt (1.8 V, 27 C), ss_cold and ss_hot (1.62 V, -40 C and 85 C,
high resistors and capacitors), ff_cold and ff_hot (1.98 V, -40 C and 85 C, low resistors and
capacitors). The supply current includes the 10 uA of IREF, which the bench feeds from VDD.

### Trim

The trim rows run 50 fixed-seed mismatch samples at tt, one ngspice instance a sample. The
untrimmed offset is the offset at code 0.

50 samples: untrimmed offset mean -438 uV, sigma 1143 uV, from -2839 to 1868 uV; trimmed offset at
most 155.6 uV (limit 250 uV); the range covered the offset in 50 of 50.

| sample | untrimmed (uV) | code | trimmed (uV) | sample | untrimmed (uV) | code | trimmed (uV) |
|---|---|---|---|---|---|---|---|
| 1 | -691 | -3 | 155.6 | 26 | -1456 | -5 | 39.6 |
| 2 | -888 | -3 | 81.9 | 27 | -1959 | -7 | 19.4 |
| 3 | -2119 | -8 | 144.3 | 28 | -132 | -1 | 140.8 |
| 4 | -605 | -2 | 52.0 | 29 | -113 | +0 | 113.3 |
| 5 | -285 | -1 | 23.8 | 30 | 78 | +0 | 78.3 |
| 6 | -1844 | -7 | 127.7 | 31 | 27 | +0 | 26.8 |
| 7 | -368 | -1 | 102.1 | 32 | 1344 | +5 | 53.7 |
| 8 | 1408 | +5 | 41.3 | 33 | 1203 | +4 | 79.9 |
| 9 | -780 | -3 | 60.2 | 34 | -402 | -1 | 122.9 |
| 10 | -170 | -1 | 96.1 | 35 | -2135 | -8 | 80.0 |
| 11 | 63 | +0 | 63.2 | 36 | 586 | +2 | 28.0 |
| 12 | 162 | +1 | 117.1 | 37 | -1147 | -4 | 74.8 |
| 13 | 1441 | +5 | 32.5 | 38 | -1376 | -5 | 61.3 |
| 14 | -1730 | -6 | 108.3 | 39 | 922 | +3 | 90.6 |
| 15 | -989 | -4 | 120.6 | 40 | -872 | -3 | 21.8 |
| 16 | -2453 | -9 | 38.0 | 41 | -840 | -3 | 47.4 |
| 17 | -881 | -3 | 58.4 | 42 | 1868 | +7 | 77.8 |
| 18 | -1535 | -6 | 130.1 | 43 | -1918 | -7 | 1.1 |
| 19 | -810 | -3 | 2.6 | 44 | -932 | -3 | 79.6 |
| 20 | -2839 | -10 | 85.5 | 45 | 926 | +3 | 92.2 |
| 21 | 479 | +2 | 83.8 | 46 | 970 | +3 | 144.0 |
| 22 | 237 | +1 | 45.8 | 47 | -271 | -1 | 3.1 |
| 23 | 453 | +2 | 108.3 | 48 | 1311 | +5 | 97.0 |
| 24 | 155 | +1 | 124.4 | 49 | -63 | +0 | 62.9 |
| 25 | -2170 | -8 | 72.8 | 50 | -786 | -3 | 22.2 |

The untrimmed sigma of 1.14 mV is below the 2 mV that the trim range was set for, so the range of
about +-8 mV covers more than 6 sigma. The mean of -438 uV holds the half step that code 0 leaves
(about -140 uV). The step on the schematic is about 280 uV, above the planned 250 uV, so the fixed
comparator threshold of half a planned step leaves residuals of up to 156 uV.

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

`make test` ends with the sign-off's own verdict. The last line of `signoff run` is the verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`, which `make test` prints. Other targets are `make trim` (the production trim
search on 50 samples), `make tables` (the gm/ID tables), `make generated` (every generated source) and
`make oppoint` (the operating point of every device).

A whole CI run (`.ci/run` in a clean clone, with an empty HOME) took 2 minutes 6 seconds on this 8-core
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
| ota M1 | nfet_01v8_lvt | 9.81 | 19.2 | 0.905 | 0.079 | +0.827 |
| ota M2 | nfet_01v8_lvt | 9.83 | 19.2 | 0.911 | 0.079 | +0.832 |
| ota M3 | pfet_01v8_lvt | 10.66 | 13.7 | 0.540 | 0.112 | +0.428 |
| ota M4 | pfet_01v8_lvt | 10.65 | 13.7 | 0.535 | 0.112 | +0.423 |
| ota M5a, M5b | nfet_01v8 | 9.82 each | 13.2 | 0.354 | 0.135 | +0.219 |
| cs M6 | pfet_01v8_lvt | 102.5 | 13.3 | 0.900 | 0.108 | +0.793 |
| cs M7a to M7j | nfet_01v8 | 10.25 each | 13.1 | 0.899 | 0.135 | +0.764 |

M3 and M4 carry about 0.8 uA more than M1 and M2, which is the trim DAC's share at code 0.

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
degrees of phase margin.

The noise figure includes the 1 kOhm source. The divider's share, 4kT(Rf || Rg) at 18 kOhm, is about
17 nV/rtHz of the 27 nV/rtHz white floor seen at 100 kHz in the `noise` run at tt, so the poly
resistors make noise in `.noise`.

The design follows the topology of the articles "Single-ended two-stage op amp, 5T-OTA plus
common-source stage: from hand calculation to layout" (section 3, the nulling resistor) and "Basic
structure: the differential input stage and the common-source stage" (section 2.6, matching of the
pair and mirror), both in Chinese.

## Files

| folder | contents |
|---|---|
| `spice/` | one subcircuit a block, the levels `mautrim_core` and `mautrim`, and the trim DAC's netlist writer |
| `benches/` | ngspice decks `loop`, `thd`, `noise`, `supply` and the generated `op` |
| `mautrim/` | gm/ID tables, THD and offset measurement, the trim search, the operating-point and results reports |
| `signoff/` | the configuration, the locked copy of the limits, and `pending` |
| `tests/` | unit tests, own inputs in `cases/`, deliberate-bug patches in `faults/` |
| `doc/` | design review, trim search, operating point and design-failure notes |

The locked limits in `signoff/mautrim.limits.toml` are an exact copy of the project's lock and are
never edited. `signoff run` compares them.
