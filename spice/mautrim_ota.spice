* first stage

.subckt mautrim_ota inp inn x a nb vdd vss
* input pair, INN on the diode side so that the divider closes a negative loop
* gm/ID 19 at L = 3 um (0.21 uA/um, gm/gds 165) gives gm1 near 190 uS at 10 uA
* 138 um^2 a side keeps the pair's share of offset near 0.7 mV and of flicker small
xm1 x inn tail vss sky130_fd_pr__nfet_01v8_lvt w=46 l=3 nf=8 ad=6.67 as=8.3375 pd=2.32 ps=14.4
xm2 a inp tail vss sky130_fd_pr__nfet_01v8_lvt w=46 l=3 nf=8 ad=6.67 as=8.3375 pd=2.32 ps=14.4

* mirror load
* gm/ID 14 at L = 1.5 um (0.16 uA/um, gm/gds 93), near M6's, since VSG3 = VSG6
* 92 um^2 a side puts the mirror's offset near 1.1 mV at the input and its pole at 3.95 to 5.9
* times the unity-gain bandwidth over corners (mirror bench, extracted core)
xm3 x x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=61 l=1.5 nf=4 ad=8.845 as=13.2675 pd=1.16 ps=32.24
xm4 a x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=61 l=1.5 nf=4 ad=8.845 as=13.2675 pd=1.16 ps=32.24

* tail, two units of the nb line for 20 uA
* gm/ID 13 at L = 2 um, Vdsat 0.14 V under a tail node of 0.3 V at ss_cold
xm5a tail nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
xm5b tail nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
.ends
