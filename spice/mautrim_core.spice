* amplifier core

.subckt mautrim_core inp inn out x a nb iref vdd vss
xbias iref nb vdd vss mautrim_bias
xota inp inn x a nb vdd vss mautrim_ota
xcs a out nb vdd vss mautrim_cs
xcomp a out vss mautrim_comp

* wire loads inside the core, 2 fF per 10 um of planned run
* a: ota to cs and comp, 60 um
cwa a vss 12f
* nb: bias to ota and cs, 80 um
cwnb nb vss 16f
* out: cs to comp, 50 um
cwout out vss 10f
* x: mirror gates, 40 um
cwx x vss 10f
* inp, inn and iref: pins to their devices, 10 fF floor
cwinp inp vss 10f
cwinn inn vss 10f
cwiref iref vss 10f
.ends
