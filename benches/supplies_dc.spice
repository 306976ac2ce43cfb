* supply, reference and IREF at their levels
* IREF is fed from VDD with 10 MOhm beside it, as the macro sees it in use
vdd vdd 0 {vdd}
vrefsrc vrefsrc 0 {vref}
rvref vrefsrc vref 10
iref vdd iref 10u
riref vdd iref 10meg
