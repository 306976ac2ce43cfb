* mautrim supply current and power-up

.include ../spice/mautrim_core.spice
.include ../spice/mautrim_routed.spice

.include supplies_ramp.spice

* inputs shorted through the source impedance
rsig vref inp 1k

* trim at code 0
.include trim_code0.spice
.include gain_pin.spice

xdut vdd 0 inp vref out iref trim0 trim1 trim2 trim3 trim4 trim5 gain mautrim
cload out 0 2p

.control
set num_threads=1
tran 20n 200u
meas tran idd_avg avg i(vdd) from=150u to=200u
meas tran out_end avg v(out) from=180u to=200u
meas tran vref_end avg v(vref) from=180u to=200u
let idd_ua = -idd_avg*1e6
let out_error_mv = abs(out_end - vref_end)*1e3
print idd_ua
print out_error_mv
.endc
