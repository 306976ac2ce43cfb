* mautrim divider: tap switch on-resistance, capacitance and input pole

.include ../spice/mautrim_core.spice
.include ../spice/mautrim_routed.spice

.include supplies_dc.spice

* amplifier built from its blocks, trim at code 0, the GAIN pin and 2 pF, with its loop opened at INN
* The divider's output reaches INN through lbreak for DC only, and the AC drive enters at INN, so
* the loop gain at the selected tap gives the crossover.
.include loop_amplifier.spice
lbreak tap inn 1g
cbreak inn drive 1
vdrive drive 0 dc 0 ac 0

* the macro with its loop closed, on its own IREF, the sensor through 1 kOhm and a current into OUT
imacroref vdd macro_iref 10u
rmacroref vdd macro_iref 10meg
vsig sigsrc vref dc 0 ac 1
rsig sigsrc macro_inp 1k
xdut vdd 0 macro_inp vref macro_out macro_iref trim0 trim1 trim2 trim3 trim4 trim5 gain mautrim
cload_macro macro_out 0 2p
iout 0 macro_out dc 0 ac 0

* second divider alone, OUT and VREF both on the reference, a current into its INN
* Ron is read here and not in the macro, because a current forced into the macro's INN would move
* OUT through the loop.
xalone vref sense vref gain vdd 0 mautrim_divider
isense 0 sense dc 0 ac 0

* pass the gain level to the control section
.csparam gain_level={gain}

.options reltol=1e-6 vntol=1e-9 abstol=1e-14

.control
set num_threads=1

* sweep +-100 nA into INN and take Ron and the source resistance by central differences
dc isense -100n 100n 100n
let lone_tap = v(xalone.t2) + gain_level * (v(xalone.t1) - v(xalone.t2))
let switch_drop = v(sense) - lone_tap
let ron_kohm = (switch_drop[2] - switch_drop[0]) / 200n / 1k
let source_kohm = (v(sense)[2] - v(sense)[0]) / 200n / 1k
print ron_kohm
print source_kohm

* OUT/INP with the loop closed at the selected gain
ac dec 50 100 10g
let closed_db = db(v(macro_out) / v(macro_inp)) - db(v(macro_out)[0] / v(macro_inp)[0])
meas ac closed_loop_hz when closed_db=-3 fall=1
let closed_loop_mhz = closed_loop_hz / 1e6
print closed_loop_mhz

* drive OUT by a current with INP at rest
* V(INN)/V(OUT) is read in this second run because, with the signal on INP, INN also follows INP
* through the input pair near the crossover, and that hides the divider's pole.
alter vsig acmag = 0
alter iout acmag = 1
ac dec 50 100 10g
let feedback = v(xdut.inn) / v(macro_out)
let feedback_db = db(feedback) - db(feedback[0])
meas ac input_pole_hz when feedback_db=-3 fall=1
let input_pole_mhz = input_pole_hz / 1e6
print input_pole_mhz

* take C(INN) from the switch current at 1 MHz
* Im(V(tap)/V(INN)) is 2 pi f Ron C(INN) there. C(INN) is not taken from the pole, because the pole
* also holds the capacitance of the string itself.
let macro_tap = v(xdut.xdiv.t2) + gain_level * (v(xdut.xdiv.t1) - v(xdut.xdiv.t2))
let tap_over_inn = imag(macro_tap / v(xdut.inn))
meas ac tap_over_inn_imag find tap_over_inn at=1e6
let c_inn_ff = tap_over_inn_imag / (2 * pi * 1e6 * dc1.ron_kohm * 1k) * 1e15
print c_inn_ff

* open the loop of the block copy at INN
* Its divider's output carries no load of INN at AC, so the loop gain holds no input pole, and the
* pole above is judged against the crossover of the loop without it.
alter iout acmag = 0
alter vdrive acmag = 1
ac dec 50 100 10g
let loop_db = db(-v(tap) / v(inn))
meas ac crossover_hz when loop_db=0 fall=1
let crossover_mhz = crossover_hz / 1e6
let pole_ratio = ac2.input_pole_hz / crossover_hz
print crossover_mhz
print pole_ratio

* take the capacitance that both switches put on INN from a current into the lone divider's INN
* The current that the on switch's channel carries is V(INN) - V(tap) over Ron, and the rest of
* the current charges the switches' junctions and overlaps at INN.
alter vdrive acmag = 0
alter isense acmag = 1u
ac lin 1 1e6 1e6
let lone_tap = v(xalone.t2) + gain_level * (v(xalone.t1) - v(xalone.t2))
let channel = (v(sense) - lone_tap) / (dc1.ron_kohm * 1k)
let c_switches_ff = imag((1u - channel) / v(sense)) / (2 * pi * 1e6) * 1e15
print c_switches_ff
.endc
