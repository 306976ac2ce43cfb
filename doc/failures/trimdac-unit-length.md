# Trim DAC unit too strong as a single device

The trim step of about 250 uV needs a unit sink of about 24 nA with its gate on NB, which sits near
0.69 V at tt. As a single nfet_01v8 that takes a W/L of about 0.0105. The kit's models end at
L = 20 um, and there the narrowest device (W = 0.42 um) already sinks about 60 nA at NB, with a current
mismatch near 2 %.

## Cause

NB is set by the 10 uA bias diode at gm/ID 13, so a unit on the same line needs a far smaller W/L than
one device can reach. A separate low-current bias line would fix that, but costs a reference leg and
its own mismatch.

## Fix

Each unit is a stack of six nfet_01v8 on NB: five 1.0/19.5 devices set the current and its matching,
and a narrow 0.42/2 device on top keeps the drain capacitance on the bit line small. The code sweep of
`tests/test_trimdac.py` at tt gives 23.8 nA a unit. A run of 20 fixed-seed samples at tt (section
tt_mm, seeds 1 to 20, each unit against its own run's mean, run once outside CI) gave a unit mismatch
of 0.85 %.

The switches are nfet_01v8_lvt, whose drop stays under 0.1 V for X and A up to 0.85 V at every corner,
where the sinks need the headroom. At tt, with X and A near 1.27 V, a switch saturates with about
0.2 V across it and cascodes its bit line, which leaves the sinks about 1 V. In an .ac run of the DAC
alone at 10 MHz, with the units at 17.5 um and the same top devices and switches, the DAC added at
most 31.5 fF to X or A (ss, -40 C, X at 0.6 V, every unit on one side) and about 3 fF at tt.
