# Input pole judged against the closed-loop bandwidth

The plan asks for the input pole at a gain of 10, the pole that the divider's resistance seen from
INN, the tap switch and the capacitance of INN make in the feedback path, to sit at least 10 times
above that loop's crossover. The first `divider` bench compared it with the -3 dB bandwidth of
OUT/INP instead. At ss_cold that read 11.56 MHz against 1.221 MHz, 9.47 times, and 9.97 times at the
crossing ff, -40 C with high resistors and capacitors, so the budget looked missed.

## Cause

The -3 dB bandwidth of the closed loop is not its crossover. The nulling zero lifts the open-loop gain
near 10 MHz, and the loop at a gain of 10 peaks a little above its crossover, so the closed-loop
bandwidth lies about 15 % above the frequency where the loop gain is 1. A crossover derived from the
closed-loop response and V(INN)/V(OUT) gave 1.016 MHz at ss_cold, but it leans on the input pair
carrying no signal current from INP into INN.

## Fix

The bench now opens a copy of the amplifier at INN, with the divider's output joined to INN through a
large inductor for DC and the AC drive entering through a large capacitor, and reads the crossover
where -V(tap)/V(INN) falls to 0 dB. The same bench on revision 8953e7a gave 1.059 MHz at ss_cold and
an input pole 10.9 times higher, and 13.0 to 16.5 times at the other corners (schematic divider,
extracted core). The pole takes about 5 degrees from the loop there. No circuit was changed.
