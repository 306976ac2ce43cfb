# Model THD beyond its fitted swing

The model's stage 2 and divider were fitted over OUT - VREF of 0.6 V either way, and the harmonic
balance evaluated those polynomials wherever the output wave went. The review of the drawn core, the
model and the logic found that at 1.6 Vpp, tt and a gain of 10, the model read -69.3 dB where the
`thd` bench on the transistors read -60.4 dB, 8.9 dB optimistic, with nothing printed, while within
1.4 Vpp it agreed within 1.2 dB.

## Cause

A polynomial fitted over a span says nothing of the curve outside it. Near 1.6 Vpp the top of the
swing reaches within 0.1 V of VDD, where M6 leaves saturation and V(A) must move many times
further for each mV of OUT than in the middle. The degree-9 fit over 0.6 V continued the gentle
curvature of the middle, so it missed the compression that sets HD3 at the largest amplitudes.

## Fix

The datasheet's curve ends at 1.6 Vpp, so the fits now cover OUT - VREF of 0.8 V either way with a
20 mV margin for the harmonics. Stage 2 is swept from V(A) 100 mV below to 100 mV above its rest
point, at 0.2 mV within 16 mV of it and 1 mV beyond, and fitted by a Chebyshev series of the lowest
degree that follows the sweep within 20 nV at A (degree 45 at tt). The divider is fitted over the
same span at both taps. The fit records the swing it holds (`Fit.swing`), and the harmonic balance
refuses any amplitude beyond it with an error. Where a corner's supply cannot reach 0.8 V either way,
the swing is what the sweep reached less the margins.

In the datasheet run on revision f1400ac (`make datasheet-plots`), the model bench at tt against the
transistors' `thd` bench at the same amplitudes, both on the extracted core at 1.8 V:

| output | gain 10, model | gain 10, transistors | gain 20, model | gain 20, transistors |
|---|---|---|---|---|
| 1.0 Vpp | -87.06 dB | -87.65 dB | -83.31 dB | -83.80 dB |
| 1.4 Vpp | -76.04 dB | -76.19 dB | -70.31 dB | -70.65 dB |
| 1.6 Vpp | -59.96 dB | -60.43 dB | -54.24 dB | -55.22 dB |

A request for 1.7 Vpp raises "1.7 Vpp lies beyond the fits, which hold up to 1.6 Vpp".
