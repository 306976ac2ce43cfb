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

* the same amplifier built from its blocks, with its loop opened at INN for the crossover
* The divider's output reaches INN through lbreak for DC only, and the AC drive enters at INN. The
* second core has its own IREF.
iref2 vdd iref2 10u
riref2 vdd iref2 10meg
rinp2 vref inp2 1k
xcore2 inp2 inn2 out2 x2 a2 nb2 iref2 vdd 0 mautrim_core
xtrim2 x2 a2 nb2 trim0 trim1 trim2 trim3 trim4 trim5 vdd 0 mautrim_trimdac
xdiv2 out2 tap2 vref gain vdd 0 mautrim_divider
xwires2 x2 a2 nb2 out2 inn2 vref trim0 trim1 trim2 trim3 trim4 trim5 gain 0 mautrim_wires
cload2 out2 0 2p
lbreak2 tap2 inn2 1g
cbreak2 inn2 drive2 1
vdrive2 drive2 0 dc 0 ac 0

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

* take C(INN) from the switch current at 1 MHz
* Im(V(tap)/V(INN)) is 2 pi f Ron C(INN) there. C(INN) is not taken from the pole, because the pole
* also holds the capacitance of the string itself.
let tap = v(xdut.xdiv.t2) + gain_level * (v(xdut.xdiv.t1) - v(xdut.xdiv.t2))
let tap_over_inn = imag(tap / v(xdut.inn))
meas ac tap_over_inn_imag find tap_over_inn at=1e6
let c_inn_ff = tap_over_inn_imag / (2 * pi * 1e6 * dc1.ron_kohm * 1k) * 1e15
print c_inn_ff

* open the second copy's loop at INN
* Its divider's output carries no load of INN at AC, so the loop gain holds no input pole, and the
* pole above is judged against the crossover of the loop without it.
alter iout acmag = 0
alter vdrive2 acmag = 1
ac dec 50 100 10g
let loop_db = db(-v(tap2) / v(inn2))
meas ac crossover_hz when loop_db=0 fall=1
let crossover_mhz = crossover_hz / 1e6
let pole_ratio = ac2.input_pole_hz / crossover_hz
print crossover_mhz
print pole_ratio
.endc
