* mautrim supply and common-mode rejection at 1 kHz and 100 kHz

.include ../spice/mautrim_core.spice
.include ../spice/mautrim_routed.spice

* supplies at their levels, VSS on its own source so that it can carry a signal
* IREF is fed from VDD with 10 MOhm beside it, as the macro sees it in use
vdd vdd 0 dc {vdd} ac 0
vss vss 0 dc 0 ac 0
vrefsrc vrefsrc 0 dc {vref} ac 0
rvref vrefsrc vref 10
iref vdd iref 10u
riref vdd iref 10meg

* sensor on the reference through 1 kOhm, so that INP follows VREF when only the reference moves
vsig sigsrc vref dc 0 ac 0
rsig sigsrc inp 1k

* trim pins at code 0 and the gain pin, each through 1 kOhm and held to VSS and VDD
* The pins are driven from VSS, not ground, so that a signal on VSS reaches the logic levels too.
vtrim trimlow vss 0
rtrim0 trimlow trim0 1k
rtrim1 trimlow trim1 1k
rtrim2 trimlow trim2 1k
rtrim3 trimlow trim3 1k
rtrim4 trimlow trim4 1k
rtrim5 trimlow trim5 1k
.param gain=0
bgain gainsrc vss v = {gain} * v(vdd, vss)
rgain gainsrc gain 1k

xdut vdd vss inp vref out iref trim0 trim1 trim2 trim3 trim4 trim5 gain mautrim
cload out 0 2p

.control
set num_threads=1

* closed-loop gain from INP, referred to the pins
alter vsig acmag = 1
ac dec 10 10 1meg
let closed = v(out) / (v(inp) - v(vref))
let closed_vv = mag(closed)
meas ac gain_1k_vv find closed_vv at=1e3

* gain from VDD
alter vsig acmag = 0
alter vdd acmag = 1
ac dec 10 10 1meg
let vdd_gain = v(out) / v(vdd)
let psrr_vdd = db(ac1.closed) - db(vdd_gain)
meas ac psrr_vdd_1k_db find psrr_vdd at=1e3
meas ac psrr_vdd_100k_db find psrr_vdd at=1e5

* gain from VSS
alter vdd acmag = 0
alter vss acmag = 1
ac dec 10 10 1meg
let vss_gain = v(out) / v(vss)
let psrr_vss = db(ac1.closed) - db(vss_gain)
meas ac psrr_vss_1k_db find psrr_vss at=1e3
meas ac psrr_vss_100k_db find psrr_vss at=1e5

* common mode: the reference moves and INP with it
* OUT follows VREF through the divider by design, so the error is V(OUT) - V(VREF), per volt of
* the mean of INP and VREF.
alter vss acmag = 0
alter vrefsrc acmag = 1
ac dec 10 10 1meg
let common_gain = (v(out) - v(vref)) / ((v(inp) + v(vref)) / 2)
let cmrr = db(ac1.closed) - db(common_gain)
meas ac cmrr_1k_db find cmrr at=1e3
meas ac cmrr_100k_db find cmrr at=1e5
.endc
