# Drawn macro over its area budget

The plan gives the drawn macro `mautrim` at most 25,000 um^2, ring and pins included, held by the
row `macro_area` of `signoff/mautrim_macro.toml`. The drawn top is 29,145.6 um^2
(177.22 um x 164.46 um), 17 % over.

## Failure

The plan's floorplan puts the core along the top, the trim DAC under the core's mirror and the
divider under stage 2, and estimated about 175 um by 140 um with a DAC of 9,500 um^2. The drawn DAC
has that area, but as 92.65 um x 103.33 um, because each of its 126 strings is one diffusion column
under five 18 um gates, 90 um of gate end to end. Under the core's 49.2 um, that height sets the
macro's.

## Attempts

Each attempt is the layout script `layout/mautrim.py` run with DRC and LVS of the macro's own
configuration passing (`signoff run signoff/mautrim_macro.toml --only drc,lvs`):

1. The plan's floorplan with a VSS ring outside a VDD ring, each side 2.0 um of met4 and 0.6 um
   apart, channel tracks 1.2 um apart and 5 um between the DAC's top and the core's bottom:
   180.82 um x 168.36 um, 30,442.9 um^2.
2. The gap cut to 4 um (X and A need only two turns there once INN crosses over the DAC's switch
   row instead): 30,262.0 um^2. Ring sides of 1.6 um, as wide as the chip's met5 straps that reach
   them, 0.4 um apart, and channel tracks 1.0 um apart: 178.42 um x 165.36 um, 29,503.5 um^2.
3. The least clearances that the rules allow between the leaves, the channels and the ring (a track's
   via pad 0.3 um from the next metal of its layer, the leaves 0.3 um to 0.6 um from the tracks):
   177.22 um x 164.46 um, 29,145.6 um^2.

## Cause

Worked by hand from the drawn outlines: with the leaves as drawn the outline is the core's width (165.5 um) by the core's and the DAC's
heights together (49.2 um and 103.3 um), plus the two ring sides (7.2 um each way with sides as wide
as the chip's straps), the channels and the gap: about 29,100 um^2 in any floorplan that keeps the
DAC under the mirror, and still about 27,400 um^2 with ring sides at met4's least width. Turning the DAC on
its side (103.3 um wide, 92.65 um tall) would still give about 27,300 um^2, and would turn its
devices against the core's. Folding the strings into two rows of gates, with a jumper at each fold,
would let the DAC take any shape, but a DAC of the same 9,574 um^2 that fits beside the divider under
the core (about 114 um wide) is about 84 um tall, and the macro would still be about 177 um x 149 um,
26,400 um^2. The budget therefore needs a smaller DAC (its dummies and switch row) or a narrower core
as well as a new drawing of the array, with new unit and step runs.

## Status

The row stays in `signoff/pending` with its figure (`signoff run signoff/mautrim_macro.toml` on
revision cdb800b). Every other check of the macro's configuration
passes. The DAC's own budget (10,000 um^2, 9,574.0 um^2 drawn) holds.
