# Model HD2 without the common mode

The first cut of the model fitted the first stage from a sweep of V(INP) with INN held on the
reference. On the extracted core at tt it gave THD of -91.27 dB against the transistors' -87.83 dB,
3.44 dB apart, which misses the specification's agreement of 3 dB. HD3 agreed within 0.05 dB
(-93.08 dB against -93.03 dB), while HD2 read -96.1 dB against -89.4 dB, with its phase 55 degrees
away from the transistors'.

## Cause

In the closed loop both inputs move with the 50 mV input sine. The tail node follows them, the tail
current moves through M5's output conductance, and gm1 moves with it. The first stage's differential
input carries mostly the quadrature current of Cc (about 90 nA at 10 kHz), and the product of the two
is a second harmonic in quadrature at node A. Linearising each fitted stage in turn showed that stage
2 alone gave the whole HD2 of the first cut, so the missing term had to sit outside the fitted blocks.

## Fix

The first stage is fitted as a polynomial in the differential input and the common mode of INN, from
sweeps at five common-mode levels (-80 mV to +80 mV), and the harmonic balance evaluates it at the
common mode that the divider gives. The model then read -87.01 dB (HD2 -88.32 dB, HD3 -92.98 dB),
0.82 dB from the transistors.
