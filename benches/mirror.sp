* mautrim mirror pole, impedance of X with the loop open

.include ../spice/mautrim_core.spice
.include ../spice/mautrim.spice

.include supplies_dc.spice

* input tied to the reference through the source impedance
rinp vref inp 1k

* amplifier as in the loop bench, trim at code 0
xcore inp inn out x a nb iref vdd 0 mautrim_core
xtrim x a nb trim0 trim1 trim2 trim3 trim4 trim5 vdd 0 mautrim_trimdac
xdiv out tap vref 0 mautrim_divider
.include trim_code0.spice
cload out 0 2p
xwires x a nb out inn vref trim0 trim1 trim2 trim3 trim4 trim5 0 mautrim_wires

* loop held open for AC at INN, test current into X
lbreak out inn 1g
cbreak inn 0 1
iprobe 0 x dc 0 ac 1

.control
set num_threads=1
ac dec 100 1k 1g
meas ac zx_db find vdb(x) at=1e3
let corner_db = zx_db - 3
meas ac mirror_hz when vdb(x)=corner_db fall=1
let rx_kohm = 10^(zx_db/20)/1e3
let mirror_pole_mhz = mirror_hz/1e6
print rx_kohm
print mirror_pole_mhz
.endc
