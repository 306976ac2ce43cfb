# Open-loop gain 4 dB short with short channels

The first cut sized the input pair at L = 2.5 um, the mirror at L = 0.8 um (29 um^2 a side, to hold
the mirror pole) and M6 at L = 0.5 um (to keep Cgs6 off node A). The `loop` bench at tt, schematic,
gave 57.9 dB against the 62 dB row, with a phase margin of 83 degrees.

## Cause

pfet_01v8_lvt has little intrinsic gain at short lengths. At gm/ID 14 the gm/ID tables give gm/gds of
21 at L = 0.5 um and 40 at L = 0.8 um. The probes agreed: gds4 was 3.7 uS and gds6 57 uS, so the first
stage gave 32 dB and the second 26 dB.

## Fix

The phase margin had room to spare, so the lengths went up: pair L = 3 um (gm/gds near 170), mirror
L = 1.5 um (near 90) and M6 L = 1 um (near 60). The mirror pole and C1 both grew. M6's width was then
set from the operating point so that A sits level with X at tt (W = 352 um). The `loop` bench on the
schematic then gave 68.6 dB to 71.5 dB over the five corners, with a phase margin of 61 to 80 degrees
and a bandwidth of 10.8 MHz or more. These runs used a trim DAC placeholder with no devices, and the
figures with the transistor DAC are in the README.
