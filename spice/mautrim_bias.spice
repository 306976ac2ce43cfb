* bias mirror

.subckt mautrim_bias iref nb vdd vss
* reference diode, one 10 uA unit of the nb line
* nfet_01v8 at L = 2 um and gm/ID 13 (1.36 uA/um): Vdsat near 0.14 V leaves the tail its headroom at 1.62 V
xm0 iref iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16

* nb line filter
* 10 kOhm with the gate load of the tail, sink and trim units filters the diode's noise
* and keeps the pin's own capacitance off the line
xr0 iref nb vss sky130_fd_pr__res_high_po w=0.69 l=20
.ends
