* stand-ins for the divider in its ratio bench

.lib linear
* resistive divider of 1/8 with 5 mV in its return, so that INN sits off the line through VREF
.subckt mautrim_divider out inn vref gain vdd vss
rtop out inn 70k
rbottom inn return 10k
voffset return vref 5m
rgain gain vss 1meg
.ends
.endl

.lib inverting
* INN falls 0.3 V for each volt that OUT rises
.subckt mautrim_divider out inn vref gain vdd vss
rload out vref 200k
einn inn vref vref out 0.3
.ends
.endl

.lib open
* INN left unconnected
.subckt mautrim_divider out inn vref gain vdd vss
rload out vref 200k
.ends
.endl

.lib stuck
* OUT held at VREF, so that the step to divide by is zero
.subckt mautrim_divider out inn vref gain vdd vss
vshort out vref 0
rtop vdd inn 10k
rbottom inn vss 10k
.ends
.endl
