* mautrim divider: tap switch on-resistance and input pole

.include ../spice/mautrim_core.spice
.include ../spice/mautrim.spice

.include supplies_dc.spice

* sensor on the reference through 1 kOhm
vsig sigsrc vref dc 0 ac 1
rsig sigsrc inp 1k

* trim at code 0
.include trim_code0.spice
.include gain_pin.spice

xdut vdd 0 inp vref out iref trim0 trim1 trim2 trim3 trim4 trim5 gain mautrim
cload out 0 2p
iout 0 out dc 0 ac 0

* second divider alone, OUT and VREF both on the reference
* Ron is read here and not in the macro, because a current forced into the macro's INN would move
* OUT through the loop. The current is DC only, so it adds no signal to the AC runs.
xalone vref sense vref gain vdd 0 mautrim_divider
isense 0 sense dc 0

* pass the gain level to the control section
.csparam gain_level={gain}

.options reltol=1e-6 vntol=1e-9 abstol=1e-14

.control
set num_threads=1

* sweep +-100 nA into INN and take Ron and the source resistance by central differences
dc isense -100n 100n 100n
let tap = v(xalone.t2) + gain_level * (v(xalone.t1) - v(xalone.t2))
let switch_drop = v(sense) - tap
let ron_kohm = (switch_drop[2] - switch_drop[0]) / 200n / 1k
let source_kohm = (v(sense)[2] - v(sense)[0]) / 200n / 1k
print ron_kohm
print source_kohm

* OUT/INP with the loop closed at the selected gain
ac dec 50 100 10g
let closed_db = db(v(out) / v(inp)) - db(v(out)[0] / v(inp)[0])
meas ac closed_loop_hz when closed_db=-3 fall=1
let closed_loop_mhz = closed_loop_hz / 1e6
print closed_loop_mhz

* drive OUT by a current with INP at rest
* V(INN)/V(OUT) is read in this second run because, with the signal on INP, INN also follows INP
* through the input pair near the crossover, and that hides the divider's pole.
alter vsig acmag = 0
alter iout acmag = 1
ac dec 50 100 10g
let feedback = v(xdut.inn) / v(out)
let feedback_db = db(feedback) - db(feedback[0])
meas ac input_pole_hz when feedback_db=-3 fall=1
let input_pole_mhz = input_pole_hz / 1e6
print input_pole_mhz

* find the loop's crossover from both runs
* With H = OUT/INP of the first run and B = V(INN)/V(OUT) of this one, the loop gain is
* B H / (1 - B H), and the input pole is judged against the frequency where it falls to 1.
let closed = ac1.out / ac1.inp
let loop_gain = feedback * closed / (1 - feedback * closed)
let loop_db = db(loop_gain)
meas ac crossover_hz when loop_db=0 fall=1
let crossover_mhz = crossover_hz / 1e6
let pole_ratio = input_pole_hz / crossover_hz
print crossover_mhz
print pole_ratio

* take C(INN) from the switch current at 1 MHz
* Im(V(tap)/V(INN)) is 2 pi f Ron C(INN) there. C(INN) is not taken from the pole, because the pole
* also holds the capacitance of the string itself.
let tap = v(xdut.xdiv.t2) + gain_level * (v(xdut.xdiv.t1) - v(xdut.xdiv.t2))
let tap_over_inn = imag(tap / v(xdut.inn))
meas ac tap_over_inn_imag find tap_over_inn at=1e6
let c_inn_ff = tap_over_inn_imag / (2 * pi * 1e6 * dc1.ron_kohm * 1k) * 1e15
print c_inn_ff
.endc
