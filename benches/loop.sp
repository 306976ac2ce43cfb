* mautrim loop gain, unity-gain feedback broken at INN

.include ../spice/mautrim_core.spice
.include ../spice/mautrim.spice

.include supplies_dc.spice

* input tied to the reference through the source impedance
rinp vref inp 1k

* amplifier, trim at code 0, divider as load
xcore inp inn out x a nb iref vdd 0 mautrim_core
xtrim x a nb trim0 trim1 trim2 trim3 trim4 trim5 vdd 0 mautrim_trimdac
xdiv out tap vref 0 mautrim_divider
.include trim_code0.spice
cload out 0 2p

* wire loads between the blocks, as in the top level
xwires x a nb out inn vref trim0 trim1 trim2 trim3 trim4 trim5 0 mautrim_wires

* loop break: closed at DC through lbreak, driven at INN for AC
lbreak out inn 1g
cbreak inn drive 1
vdrive drive 0 dc 0 ac 1

.control
set num_threads=1
ac dec 40 1 1g
let loopgain = -v(out)/v(inn)
let gain_db = db(loopgain)
let phase_deg = 180/pi*cph(loopgain)
meas ac dc_gain_db find gain_db at=1
meas ac ugb_hz when gain_db=0 fall=1
meas ac phase_at_ugb find phase_deg when gain_db=0 fall=1
let ugb_mhz = ugb_hz/1e6
let pm_deg = 180 + phase_at_ugb
print ugb_mhz
print pm_deg
.endc
