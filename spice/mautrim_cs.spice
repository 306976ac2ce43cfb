* second stage

.subckt mautrim_cs a out nb vdd vss
* common source, gm/ID 14.2 at L = 1.5 um (0.15 uA/um, gm/gds 92): gm6 near 1.45 mS at 100 uA
* L = 1.5 um, as in the mirror, keeps gds6 low with only 0.22 V across M6 at OUT = 1.4 V and 1.62 V,
* where the top of the swing sets THD, and lets VSG6 track VSG3 over corners and temperature
* W = 704 um (32 fingers of 22 um) runs M6 16 % below the mirror's current density, for a
* systematic offset of about +0.25 mV at the input at tt (+0.15 to +0.41 mV over corners)
xm6 out a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=704 l=1.5 nf=32 ad=102.1 as=108.5 pd=9.28 ps=53.86

* sink, ten units of the nb line for 100 uA, Vdsat 0.14 V under OUT at 0.4 V
xm7a out nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
xm7b out nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
xm7c out nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
xm7d out nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
xm7e out nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
xm7f out nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
xm7g out nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
xm7h out nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
xm7i out nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
xm7j out nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
.ends
