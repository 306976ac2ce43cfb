# Phase margin taken back by Rz alone left a shelf in the loop gain

With M6 at L = 1.5 um the gate area on A grew from 352 um^2 to 858 um^2 (572 um wide) or 1320 um^2
(880 um wide), and with the first cut's Cc of 2 pF and Rz of 7.4 um the phase margin of the `loop`
bench at ff_hot fell to 50.5 and 47.5 degrees. The nulling resistor was lengthened first, since it costs no bandwidth. These
were `signoff sim` runs of the `loop` bench on the schematic, and a copy of it that also printed the gain
at -180 degrees, in scratch copies of the project.

| Rz length (um), M6 572 um, Cc 2 pF | 11 | 14 | 17 | 20 |
|---|---|---|---|---|
| phase margin at ff_hot (deg) | 54.5 | 57.3 | 59.6 | 60.8 |
| unity-gain bandwidth at ss_cold (MHz) | 16.1 | 19.2 | 27.6 | 36.4 |
| phase margin at ss_cold (deg) | 78.5 | 80.8 | 67.8 | 39.1 |

With M6 at 704 um, Rz of 14 um and Cc of about 2.5 pF (35 um x 35 um), the phase margin was 64.5 degrees at ff_hot, but
the gain margin at ss_cold was only 8.0 dB.

## Cause

A long Rz puts the left half-plane zero below the second pole. The loop gain then flattens near 0 dB
above the crossover, and with high resistors (ss_cold) the crossing slides out to the poles of A and
OUT, where the phase is gone.

## Fix

Cc went from 32 um x 32 um to 36 um x 36 um (about 2.6 pF), which lowers the crossover and raises the
second pole, and Rz only from 7.4 um to 9 um (about 2.35 kOhm). On the schematic, before the core was
drawn and with no wire loads on its own nets, the phase margin over the five corners and the four
crossings was then at least 60.9 degrees (ff, 85 C, 1.62 V), the gain margin at least 12.1 dB
(ss_cold), the closed-loop peak at most 0.05 dB and the bandwidth at least 8.96 MHz (ss_hot), against
10.97 MHz before. On the extracted core the sign-off run gives at least 61.7 degrees at the corners,
11.9 dB of gain margin at ss_cold and 8.48 MHz at ss_hot, and the gain margin is now held by the own
row `gain_margin` (at least 10 dB).
