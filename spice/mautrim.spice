* mautrim top level

.subckt mautrim vdd vss inp vref out iref trim0 trim1 trim2 trim3 trim4 trim5 gain
xcore inp inn out x a nb iref vdd vss mautrim_core
xtrim x a nb trim0 trim1 trim2 trim3 trim4 trim5 vdd vss mautrim_trimdac
xdiv out inn vref gain vdd vss mautrim_divider
xwires x a nb out inn vref trim0 trim1 trim2 trim3 trim4 trim5 gain vss mautrim_wires
.ends

* wire loads between the blocks of the top level, 2 fF per 10 um of planned run
* The loop bench loads its nets with the same subcircuit.
.subckt mautrim_wires x a nb out inn vref trim0 trim1 trim2 trim3 trim4 trim5 gain vss
* x and a: core to trim DAC, 100 um each
cwx x vss 20f
cwa a vss 20f
* nb: core to trim DAC, 100 um
cwnb nb vss 20f
* out: core to divider and pin, 120 um
cwout out vss 24f
* inn: divider tap to core, 80 um
cwinn inn vss 16f
* vref: pin to divider, 60 um
cwvref vref vss 12f
* trim pins to the DAC, 10 fF floor
cwt0 trim0 vss 10f
cwt1 trim1 vss 10f
cwt2 trim2 vss 10f
cwt3 trim3 vss 10f
cwt4 trim4 vss 10f
cwt5 trim5 vss 10f
* gain pin to the divider's switches, 10 fF floor
cwgain gain vss 10f
.ends
