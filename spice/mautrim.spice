* mautrim top level, as drawn: the schematic that LVS compares with the top cell
* It holds no capacitor. The benches include the routed top beside it, which adds the drawn top's
* routing capacitance between the leaves as one more instance.

.include mautrim_core.spice
.include mautrim_trimdac.spice
.include mautrim_divider.spice

.subckt mautrim vdd vss inp vref out iref trim0 trim1 trim2 trim3 trim4 trim5 gain
xcore inp inn out x a nb iref vdd vss mautrim_core
xtrim x a nb trim0 trim1 trim2 trim3 trim4 trim5 vdd vss mautrim_trimdac
xdiv out inn vref gain vdd vss mautrim_divider
.ends
