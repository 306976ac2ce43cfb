# Wider M6 at L = 1 um bought little THD

At OUT = 1.4 V and 1.62 V only 0.22 V is left across M6, and the first cut's worst THD came from there
(-71.6 dB at ss_hot, -69.5 dB at ff, 85 C, 1.62 V with low resistors and capacitors). M6 was first
widened at its length of 1 um, in 22 um fingers, to lower Vdsat6. These were `signoff sim` runs of
the `thd` and `loop` benches on the schematic, in scratch copies of the project.

| M6 W (fingers) | THD at ff_hot, 1.62 V (dB) | THD at ss_hot (dB) | phase margin at ff_hot (deg) | DC gain at ff_hot (dB) |
|---|---|---|---|---|
| 352 (16) | -69.5 | -71.6 | 61.2 | 68.5 |
| 528 (24) | -71.0 | -73.2 | 60.0 | 67.5 |
| 704 (32) | -71.8 | -74.0 | 58.6 | 66.5 |
| 880 (40) | -72.2 | -74.4 | 57.2 | 65.5 |

At 880 um the input-referred offset at tt moved by +0.97 mV, and its drift from -40 C to 85 C by
+2.8 uV/C.

## Cause

In moderate inversion Vdsat falls slowly with width (the margin at the top of the swing at ff_hot and
1.62 V went only from 0.080 V to 0.120 V), while gm/gds at L = 1 um falls from about 61 to 55. gds6 near
the top of the swing therefore barely improved. The third harmonic stayed at -75 dB for every width,
and only the second fell. A wider M6 also needs a lower VSG6 than the mirror's VSG3, so A rises toward
VDD. At ff_hot that left M4 with 0.28 V instead of 0.35 V and cost first-stage gain, and the same
difference shows as a systematic offset that moves with temperature.

## Fix

M6 went to the mirror's length of 1.5 um, where gm/gds is about 90. At 704 um (32 fingers of 22 um)
it runs 16 % below the mirror's current density, so VSG6 stays close to VSG3 and tracks it. With the
compensation of the next note, THD at ff_hot and 1.62 V is -73.4 dB and at ss_hot -75.7 dB on the
schematic, the DC gain at ff_hot is 70.5 dB, and the offset at code 0 and tt moves by only +0.18 mV
with a drift of +0.72 uV/C against -0.78 uV/C before. Without the DAC's half step (the midpoint of
codes 0 and -1 in `make oppoint`) the amplifier's own offset is +0.25 mV at tt. The cost is gate area on A, which the next note pays for.
