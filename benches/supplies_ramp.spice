* supply, reference and IREF from zero, ramped together in 10 us
* IREF is fed from VDD with 10 MOhm beside it, as the macro sees it in use
vdd vdd 0 pwl(0 0 10u {vdd})
vrefsrc vrefsrc 0 pwl(0 0 10u {vref})
rvref vrefsrc vref 10
iref vdd iref pwl(0 0 10u 10u)
riref vdd iref 10meg
