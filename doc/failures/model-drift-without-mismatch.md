# Model drift without the part's own mismatch

The model's trimmed drift took each part's mismatch offset as constant over temperature, so only the
amplifier's offset at code 0 and the trim step moved. The review of the drawn core, the model and
the logic found that without mismatch the transistors agreed with it (4.39 uV/C against the model's 4.47 uV/C at code -20), but on mismatch samples the untrimmed
offset drifted by up to 0.9 uV/C of its own on the cold side, at either sign of the code. A part
that needs code -20 could then pass the stretch row's 5 uV/C on the model and miss it in silicon.

## Cause

The kit draws each device's mismatch as a threshold shift that holds over temperature. The pair's
share of the offset is that shift itself, but the mirror's share is its shift times gm3/gm1, and
gm3/gm1 moves with temperature. A part whose mirror is mismatched therefore drifts, and the trim at
27 C does not remove it.

## Fix

The model bench shifts the threshold of every finger of M1, M2, M3 and M4 in turn by 5 mV either way
(`delvto`) and reads the first stage's offset at -40 C, 27 C and 85 C, which gives each device's
share dVos/dVth at each temperature. The sigma of the change of a part's own offset from 27 C is the
root sum of each device's threshold sigma (the kit's coefficient over its gate area) times the
change of its share. The model adds that change at 3 sigma to the slope on each side of 27 C,
whatever the sign of the code, and `drift_uv_per_c` is the worse side.

| device | dVos/dVth at -40 C | at 27 C | at 85 C |
|---|---|---|---|
| M1 | +0.9972 | +1.0017 | +1.0068 |
| M2 | -0.9973 | -1.0018 | -1.0069 |
| M3 | +0.6969 | +0.6803 | +0.6841 |
| M4 | -0.7102 | -0.6935 | -0.6979 |

The shares above and the figures below come from the model bench of the datasheet run on revision
f1400ac (`make datasheet-plots`, tt, extracted core). The part's own drift then has a sigma of 0.40 uV/C from 27 C to -40 C and 0.13 uV/C from 27 C to
85 C, and at 3 sigma it adds 1.21 uV/C on the cold side. The model's drift at code -20 rises from
4.47 uV/C to 5.68 uV/C, above the stretch row's 5 uV/C, which `signoff/pending` lists.

Twelve fixed-seed mismatch samples on the transistors (`make drift` on the same revision), which the
model never reads, each trimmed at 27 C and held at its code, drifted apart from the model's drift at their codes by a sigma of
0.30 uV/C on the cold side and 0.14 uV/C on the hot side, against the model's 0.40 and 0.13. Every
sample's drift stayed within the model's figure at its code.
