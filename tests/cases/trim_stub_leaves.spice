* trim bench stub leaves

* The trim tests run these in place of the transistor leaves, with no PDK models. The header
* of each test sets stub_vos (input offset, V), stub_step (trim step at the input, V) and
* stub_gain (open-loop gain).

.subckt mautrim_bias iref nb vdd vss
riref iref vss 50k
rnb iref nb 10k
.ends

.subckt mautrim_ota inp inn x a nb vdd vss
* ideal first stage with its offset, less the trim voltage that the DAC stub puts on x
bamp a vss v = v(vdd, vss) / 2 + stub_gain * (v(inp) - v(inn) + stub_vos - v(x, vss))
.ends

.subckt mautrim_cs a out nb vdd vss
eout out vss a vss 1
.ends

.subckt mautrim_comp a out vss
cc a out 2p
.ends

.subckt mautrim_trimdac x a nb trim0 trim1 trim2 trim3 trim4 trim5 vdd vss
* decode the two's complement pins into stub_step per code
bdac x vss v = stub_step * ((v(trim0, vss) > v(vdd, vss) / 2 ? 1 : 0) + 2 * (v(trim1, vss) > v(vdd, vss) / 2 ? 1 : 0)
+ + 4 * (v(trim2, vss) > v(vdd, vss) / 2 ? 1 : 0) + 8 * (v(trim3, vss) > v(vdd, vss) / 2 ? 1 : 0)
+ + 16 * (v(trim4, vss) > v(vdd, vss) / 2 ? 1 : 0) - 32 * (v(trim5, vss) > v(vdd, vss) / 2 ? 1 : 0))
.ends

.subckt mautrim_divider out inn vref gain vdd vss
rf out t2 90k
r2 t2 t1 5k
r1 t1 vref 5k
* tap select: T2 while GAIN is low, T1 while it is high
binn inn vss v = v(gain, vss) > v(vdd, vss) / 2 ? v(t1, vss) : v(t2, vss)
.ends
