* amplifier core

.include mautrim_bias.spice
.include mautrim_ota.spice
.include mautrim_cs.spice
.include mautrim_comp.spice

.subckt mautrim_core inp inn out x a nb iref vdd vss
xbias iref nb vdd vss mautrim_bias
xota inp inn x a nb vdd vss mautrim_ota
xcs a out nb vdd vss mautrim_cs
xcomp a out vss mautrim_comp
.ends
