# Latch-up distance in a wider M6

M6 is drawn as one row of fingers inside its n-tap ring, and its finger count and width are the
two constants `M6_FINGERS` and `M6_FINGER_WIDTH` of `layout/mautrim_core.py`. When the drawing was
tried at larger sizes for the expected resize, 24 fingers of 26 um failed Magic's LU.3 (p-diffusion
more than 15 um from an n-tap contact) at 5 places in the middle of the row. KLayout's deck does not
check this rule.

## Cause

Magic grows the tap contacts by 15 um and flags any diffusion left outside. With 16 fingers the row
is 23.5 um long, so every point is within 13 um of the ring's left or right side, whatever the
finger width. A row of 24 fingers is 33.8 um long, and its middle then depends on the top and bottom
sides alone, which lie about 2.9 um beyond the ends of the fingers. Half of a 26 um finger plus that
margin is 15.9 um.

## Fix

Once the row passes about 20 fingers, keep each finger at 24 um or less, and add fingers instead.
These sizes were drawn and passed both decks: 16 fingers of 22, 24, 26, 30 and 34 um, 24 fingers of
22 and 24 um, and 32 fingers of 17.6 um.
