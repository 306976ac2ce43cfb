* trim bench stub top level

.subckt mautrim vdd vss inp vref out iref trim0 trim1 trim2 trim3 trim4 trim5 gain
xcore inp inn out x a nb iref vdd vss mautrim_core
xdac x a nb trim0 trim1 trim2 trim3 trim4 trim5 vdd vss mautrim_trimdac
xdivider out inn vref gain vdd vss mautrim_divider
.ends
