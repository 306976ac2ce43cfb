# Passive crossings rerun with the rescap lines alone

The crossings with the passives against the transistors (ss at 85 C with low resistors and
capacitors, ff at -40 C with high ones) cannot be set through `signoff sim`, so the deck of a locked
corner is rerun with its header changed. The first try swapped only the two lines that include
`rescap/res_high__cap_high*.spice` for their low versions. The `thd` rerun then gave -71.5736 dB and
a gain of 9.959124, exactly the figures of the ss_hot run that it was copied from.

## Cause

res_high_po takes its sheet resistance, and cap_mim_m3_1 its capacitance per area, from
`continuous/parameters_res_*.spice` and `continuous/parameters_cap_*.spice`, which the header includes
separately. The rescap files hold other parameters, so the divider, Rz and Cc stayed at the high
corner.

## Fix

`mautrim/crossings.py` swaps all four lines, fails unless it finds each exactly once, and fails unless
Rz gm6 of the op bench moves between the locked corner and the copy. The same ss_hot run with all four
lines swapped gave -71.70 dB and 9.9562.
