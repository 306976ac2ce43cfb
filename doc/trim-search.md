# Trim search

mautrim's input offset is trimmed in production by a 6-bit signed current DAC in the first-stage
load. You find the code with the inputs shorted and GAIN low: INP is tied to VREF through the sensor's
source impedance, and a comparator outside the macro reads V(OUT) - V(VREF). The offset is referred to
the input and the tap switch carries no DC current, so the same code holds with GAIN high. A search
with GAIN high would keep the comparator's threshold at the output, where it is only a quarter of a
step at a gain of 20, and the residual would no longer be centred.

## Code and pins

TRIM5 to TRIM0 carry the trim code in two's complement, from -32 to +31. Raising the code lowers
V(OUT) monotonically. The DAC works on the offset-binary code b = code + 32, so TRIM5 is the inverse of
b's top bit and TRIM4 to TRIM0 are b's lower bits. Code 0 leaves half a step of correction, because
b = 32 puts 32 units on X and 31 on A.

| quantity | value |
|---|---|
| step, input-referred | 2 Iu / gm1, about 260 uV (Iu about 24 nA, gm1 about 186 uS at tt) |
| range, input-referred | about -8.3 mV to +8.0 mV at code 0 |
| comparator threshold, at the output | -10 x 125 uV = -1.25 mV, about half a step below zero |

The step and the range are those of the transistors without mismatch at tt, from the `codes` bench
(`python3 -m mautrim.trim --codes`) in `make datasheet-plots` on revision 431b20a, with the extracted
core. The step is 258.9 uV there, and the model bench gives 261.9 uV in the same run.

## Search

The search is successive approximation on b, from the top bit down, so the first trial is code 0
and the top bit decides the sign. For each bit the trial bit is set, the loop is allowed to settle
(at least 5 us, over 20 closed-loop time constants) and the bit is kept while V(OUT) - V(VREF) is
above the threshold. Because the threshold sits about half a step below zero, the search ends on the
nearest code and the residual is centred within half a step. A search that ends at -32 or +31 with
more than one step of residual is out of range.

`mautrim/trim.py` holds the search and the `trim` command bench. The bench runs one mismatch sample in
one ngspice instance: it loads the amplifier once and steps the trim sources with `alter` and `op`,
so every trial sees the same mismatch draw. It prints the offset at code 0 (`vos_untrimmed_uv`,
signed), the offset at the final code (`vos_trimmed_uv`, magnitude), the offset at the same code with
GAIN then raised in the same instance (`vos_trimmed_gain20_uv`, magnitude, referred to the input at a
gain of 20), `covers` (1 when V(OUT) - V(VREF) is above zero at code -32 and below zero at +31) and
`code`. Run it with `make trim`.

## Trim logic

The search is the synthesisable block `mautrim_trim_sar` (`logic/mautrim_trim_sar.sv`), which runs
from a 10 MHz clock. It holds b, sets each trial bit from the top down, waits a fixed count of clock
cycles and then keeps or drops the bit on the level of cmp. You start a search with a rising edge of
start, and you read the code when done is asserted. The testbench drives start high through done and
after it, as a tester does.

| port | direction | rule |
|---|---|---|
| clk | input | 10 MHz |
| rst_n | input | active low, asserted asynchronously and released on the second clock edge; clears busy and done and sets trim to code 0 |
| start | input | a search begins only on a rising edge of start, and a level held high never restarts it. start must rise at least 300 ns (3 clock periods) after rst_n, and each of its high and low levels must last at least 100 ns (1 clock period). |
| cmp | input | high when V(OUT) - V(VREF) is above the threshold |
| trim[5:0] | output | trial codes while busy, then the final code from done until the next rising edge of start or reset |
| busy | output | high from the rising edge of start until the last bit is decided |
| done | output | high from the end of the search until the next rising edge of start or reset |

| register | bits | reset | use |
|---|---|---|---|
| reset_sync | 2 | 0 | releases the internal reset two clock edges after rst_n rises |
| start_sync, start_last | 2 + 1 | 1 | synchronise start and detect its rising edge |
| cmp_sync | 2 | 0 | synchronises cmp |
| offset_binary | 6 | 32 (code 0) | b, the trial and then the final code |
| trial_bit | 6 | 0 | one-hot bit under trial |
| settle_count | 6 | 0 | settling count of the bit under trial |
| busy, done | 1 + 1 | 0 | status |

Each bit is given 64 clock cycles (6.4 us). cmp passes two synchroniser stages, so the level that
decides a bit is taken 62 cycles (6.2 us) after the trial code was set, which leaves more than the
5 us that the amplifier needs. busy is asserted and trim goes to code 0 on the third clock edge
after start rises (200 ns to 300 ns later). done and the final code follow 384 cycles (38.4 us)
after busy, so a search takes at most 38.7 us from start.

start passes two synchroniser stages on the rising edges of clk, and a search begins when start is
seen low at one rising edge and high at a later one. start_last and the synchroniser reset high and
stay in reset until the second clock edge after rst_n rises, so a start held high across a reset is
not an edge, and the third rising edge after rst_n rises is the first that can see start low. That
edge comes 200 ns to 300 ns after rst_n rises, depending on the phase of clk. A start that rises
before that edge is ignored, and so is a high pulse or a low gap that covers no rising edge of clk. An
ignored start leaves busy and done as they were, so a tester that waits for done waits
indefinitely. After a reset with start held high, you take start low and raise it again. A rising
edge of start while busy restarts the search from code 0.

The testbench checks each limit in the port table with the edges of start placed 1 ns from a rising
edge of clk, the worst phase, once at the limit and once 2 ns short of it, so the bench fails if the
logic moves a limit. On a tester, add the setup and hold time of the first synchroniser stage to each
limit.

| limit | taken in | ignored in |
|---|---|---|
| rst_n rising to start rising | start_300_ns_after_reset | start_298_ns_after_reset |
| start high | pulse_100_ns | pulse_98_ns |
| start low before it rises | low_100_ns_after_reset | low_98_ns |

The low case after reset holds start high through the reset and takes it low over the third clock
edge alone. The ignored cases are each followed by a proper start, which must run a full search.

`logic/mautrim_trim_sar_tb.sv` is the self-checking testbench. Its comparator follows the trim pins
through V(OUT) - V(VREF) = 10 (vos - step (code + 1/2)) with the nominal step of 250 uV, against the
threshold above, and its output takes a new level only 5 us after the pins move, so logic that
decides a bit before the amplifier has settled reads the previous trial's level and fails. The cases
and their expected codes and trial codes are written by `tests/cases/trim_sar_cases.py` from
`sar_search` on the same model. They hold offsets of both signs, offsets that end on codes -1 and 0,
0.4 and 0.6 of a step, both ends of the range and beyond, start held high through and after done, a
second rising edge after done and another in the middle of a search, a reset in the middle of a
search, and the start timing cases above. Each search is checked for its trial codes, a settling
time of at least 50 cycles a trial, and its final code. `logic/mautrim_trim_sar_reset_tb.sv` asserts
reset with unknown inputs and counts every sample with an x or z on an output, through a search on a
pseudo-random cmp and a second reset. The `logic` bench (`python3 logic/bench.py`) compiles both
with Icarus and prints `failures` and `unknown_outputs`.

`logic/mautrim_view_tb.sv` runs the logic against the macro's Verilog view (`logic/mautrim.v`, the
datasheet's section "Verilog view") with INP and VREF at 0.9 V, IREF at 10 uA and the comparator
above on the view's OUT. Each case sets the view's offset, searches with GAIN low and checks that the
search ends on the case's code, that OUT gives the residual offset - code x step, and that the
residual lies within half a step, or beyond half a step on the offset's side for the cases beyond the
range. GAIN is then raised at the code found, and the residual read through the view's gain of 20
must equal the one at 10 within 1 nV. The cases hold the view's own offset (-158 uV), 1300 uV and
-2100 uV, offsets 0.4 and 0.6 of a step above codes 0 and 17 and below codes 0 and -23, exactly
codes +31 and -32, and 9000 uV and -9500 uV beyond the range. From reset on, an x or z on trim, busy
or done, or an OUT that is not a number, is a failure. The `view` bench (`python3 logic/bench.py
view`) lints the view with Verilator before it runs the testbench, and it prints no figure when the
testbench prints an unknown value.

Through the view's gain of 9.974 the threshold is 125.3 uV below zero at the input, 7.7 uV short of
half the view's step of 266.1 uV. An offset whose residual at the nearest code falls in that gap
ends one code lower, with a residual of up to 140.8 uV, so the testbench keeps its cases at 0.4 and
0.6 of a step, clear of it.

`logic/flow.py` runs the stock OpenROAD flow on the block (sky130hd, slow and fast Liberty, a
100 ns clock with a 5 % derate in `logic/mautrim_trim_sar.sdc`), then times the routed block in
OpenSTA once for each corner with that corner's Liberty alone. It prints `violations` (routing and
antenna violations after detailed routing), `slack_slow_ns` and `slack_fast_ns` (the worse of setup
and hold at each corner). The `flow` bench runs it.
