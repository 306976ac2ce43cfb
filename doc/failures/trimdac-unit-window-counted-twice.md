# Trim DAC unit four times too large

The trim DAC's unit is two strings of five nfet_01v8 at 0.42/18 in parallel, every gate on NB. It was
chosen by the sweep of unit shapes (Trim DAC unit shapes), which judges the unit's window at 27 C
only, and the drawn DAC takes 9,574 um^2 with its dummy rows, switches and inverters.

## Failure

The unit before it, one string of eleven 1.68/17 devices, held 314 um^2 of gate a unit, about
19,800 um^2 for the 63 units. An estimate from that gate area and the kit's spacing put the drawn
DAC near 30,000 um^2, more than the whole macro's budget of 25,000 um^2. It was never drawn. It also moved the trim step with
temperature more than the narrow unit did: Iu/gm1 rose by +0.069 %/C against +0.026 %/C in the
sweep, and the model's trimmed drift was 5.68 uV/C at code -20 against the stretch row's 5 uV/C.

## Cause

The wide unit was chosen to keep every unit inside 20 nA to 30 nA at the extremes of process and
temperature together (see Trim DAC unit current outside its window at four crossings). That window
counted temperature twice. Production trims each part once, at 27 C, so the range and the step that
the search needs are set by the unit's spread over process and supply at 27 C alone. What the unit
does over temperature after the trim is the drift of the correction, Iu/gm1, which the model's drift
figure already judges. The narrow unit spread 1.29 times over process and 1.28 times over
temperature, and only their product left the window.

The unit's sigma had the same blind spot in the other direction. The formula from gm/ID and the
kit's mismatch over the gate area gave 0.41 % for the narrow unit, while the kit multiplies the
threshold mismatch of a 0.42 um device by about 1.55 more. A mismatch run of 63 units gives 0.71 %.

## Fix

The sweep runs each candidate unit on the core's bias cell, at 27 C over ss, tt and ff at 1.62 V and
1.98 V for the window, at tt from -40 C to 85 C for the coefficient of Iu/gm1, and in four mismatch
runs of 63 units for its sigma. The smallest shape within the window, at most 0.075 %/C and at most
1 % is the narrow unit (21.55 nA to 28.91 nA, +0.026 %/C, 0.71 %, `make unit-sweep` on revision
6a3580f). The model now takes the unit's sigma from the same kind of mismatch run, of the unit in the
DAC's schematic at the sign-off's corner. The code sweep keeps its window at 27 C, and the crossings
keep its other checks and report the unit's current. With the narrow unit, the `model` bench at tt
gives a trimmed drift of 3.49 uV/C at code -19, of which 1.31 uV/C is the part's own mismatch drift,
and a unit sigma of 0.70 % (`signoff sim signoff/mautrim.toml model --corner tt` on revision 2606f39,
extracted core with the DAC's and divider's schematic).
