* mautrim input-referred noise, 10 Hz to 100 kHz

.include ../spice/mautrim_core.spice
.include ../spice/mautrim_routed.spice

.include supplies_dc.spice

* sensor through its 1 kOhm, whose own noise is counted
vsig sigsrc vref dc 0 ac 1
rsig sigsrc inp 1k

* trim at code 0
.include trim_code0.spice
.include gain_pin.spice

xdut vdd 0 inp vref out iref trim0 trim1 trim2 trim3 trim4 trim5 gain mautrim
cload out 0 2p

.control
set num_threads=1
noise v(out) vsig dec 20 10 100k

* write the input noise density for the datasheet's plot
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise_density.txt inoise_spectrum

setplot noise2
let in_uvrms = inoise_total*1e6
print in_uvrms
.endc
