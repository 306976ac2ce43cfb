# Mirror row ends held by one device

The mirror of the drawn core is 16 fingers of 7.625/1.5, two fingers a drain strip, in the order
M3 M4 M4 M3 M4 M3 M3 M4 by drain pair, with a dummy at each end. Each device holds one end of the row,
and both have their centroid at the row's middle.

## Failure

The first drawn mirror was 8 fingers of 15.25/1.5 in the order M3 M4 M4 M3 by drain pair. It was a
common centroid, but M3 held all four gates nearest the row's ends, 4.4 um and 6.2 um from the
n-well's edge at either end, while M4's nearest gates were 8.0 um and 9.8 um away. The well's
proximity and the diffusion's length move a device's threshold and mobility, and the extraction
carries neither, so no row could see the offset that the imbalance gives.

## Cause

With four drain pairs, a common centroid leaves the two end pairs to one device. Balancing the ends
as well needs at least eight pairs (or two rows).

## Fix

The row has eight drain pairs of half the width, x a a x a x x a, which gives each device one end
and the same centroid. `tests/test_layout.py` reads the order from the layout script and checks the
finger counts, the end gates and the centroids, and refuses the old order. The core's own sign-off
passes with it, and its phase margin moved by at most 0.16 degrees.

The same review took A's 81 fF to VDD and 52 fF to OUT for the wiring over Cc. Extraction of copies
with nets cut apart shows that 131 fF of A's 171 fF is the fringe between M6's 32 gates and their
own source and drain strips (75 fF to VDD, 51 fF to OUT), which scales with M6's width, and that the
route over Cc and the stub to Rz carry only 5.6 fF. The 51 fF from A to OUT beside Cc's 2.6 pF
puts its zero near gm6/(2 pi 51 fF), about 4 GHz, far above the crossover. X and A now leave the core
at its bottom edge as two equal met3 risers 1.2 um apart, towards the trim DAC below, and A reaches
Rz and M6 from the mirror's channel without crossing the VDD rail.
