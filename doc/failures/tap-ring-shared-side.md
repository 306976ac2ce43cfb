# Contact spacing where two tap rings overlap

The first DRC run of the drawn core failed on the bias resistor's guard ring, which stands on the
top side of the bias, tail and sink row's ring. Both decks flagged the band where the two sides
overlap. KLayout reported 7 licon.2 (licon spacing under 0.17 um), 7 ct.2 (mcon spacing under
0.19 um) and 14 ct.1_b (an mcon longer than 0.17 um), and Magic 7 licon.2 and 14 mcon.2.

## Cause

Each ring centres its own licon and mcon rows on its own sides. Where two sides overlap, the two rows
lie on different pitches, so cuts overlap in part or sit too close. The input pair's ring overlapped
the same side with no reported error, but only by chance: its mcons fell exactly on those below, and
its licons, half a pitch off, abutted the ones below into long bars that neither deck flagged.

## Fix

A ring that stands on another (`tap_ring(..., shared_bottom=True)`) leaves out its own bottom side,
tap, li, met1 and cuts, and uses the side below as its own. Its columns still run down onto that
side, with their cuts kept clear of the corners. The input pair's ring and the bias resistor's ring
are drawn this way, and both decks then reported no violation.
