# Trim search

mautrim's input offset is trimmed in production by a 6-bit signed current DAC in the first-stage
load. You find the code with the inputs shorted: INP is tied to VREF through the sensor's source
impedance, and a comparator outside the macro reads V(OUT) - V(VREF).

## Code and pins

TRIM5 to TRIM0 carry the trim code in two's complement, from -32 to +31. Raising the code lowers
V(OUT) monotonically. The DAC works on the offset-binary code b = code + 32, so TRIM5 is the inverse of
b's top bit and TRIM4 to TRIM0 are b's lower bits. Code 0 leaves half a step of correction, because
b = 32 puts 32 units on X and 31 on A.

| quantity | value |
|---|---|
| step, input-referred | 2 Iu / gm1, about 250 uV (Iu about 24 nA, gm1 about 190 uS) |
| range, input-referred | about -8 mV to +8 mV |
| comparator threshold, at the output | -10 x 125 uV = -1.25 mV, half a step below zero |

## Search

The search is successive approximation on b, from the top bit down, so the first trial is code 0
and the top bit decides the sign. For each bit the trial bit is set, the loop is allowed to settle
(at least 5 us, over 20 closed-loop time constants) and the bit is kept while V(OUT) - V(VREF) is
above the threshold. Because the threshold sits half a step below zero, the search ends on the
nearest code and the residual is centred within half a step. A search that ends at -32 or +31 with
more than one step of residual is out of range.

`mautrim/trim.py` holds the search and the `trim` command bench. The bench runs one mismatch sample in
one ngspice instance: it loads the amplifier once and steps the trim sources with `alter` and `op`,
so every trial sees the same mismatch draw. It prints the offset at code 0 (`vos_untrimmed_uv`,
signed), the offset at the final code (`vos_trimmed_uv`, magnitude), `covers` (1 when V(OUT) - V(VREF)
is above zero at code -32 and below zero at +31) and `code`. Run it with `make trim`.

## Trim logic

The same search will be the synthesisable block `mautrim_trim_sar`, with the ports below. It is not
built yet. The interface rules in this table are part of its description, and its testbench must
drive start held high through and after done, as a tester does.

| port | direction | rule |
|---|---|---|
| clk | input | 10 MHz |
| rst_n | input | asynchronous reset, active low; clears busy and done and sets trim to code 0 |
| start | input | a search begins only on a rising edge of start; a level held high never restarts it |
| cmp | input | high when V(OUT) - V(VREF) is above the threshold |
| trim[5:0] | output | trial codes while busy; the final code from done until the next rising edge of start or reset |
| busy | output | high from the rising edge of start until the last bit is decided |
| done | output | high from the end of the search until the next rising edge of start or reset |
