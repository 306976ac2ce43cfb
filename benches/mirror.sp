* mautrim mirror pole, impedance of X with the loop open

.include ../spice/mautrim_core.spice
.include ../spice/mautrim_routed.spice

.include supplies_dc.spice

.include loop_amplifier.spice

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
