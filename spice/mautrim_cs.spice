* second stage

.subckt mautrim_cs a out nb vdd vss
* common source, gm/ID 13.5 at L = 1 um (0.28 uA/um, gm/gds 62): gm6 near 1.35 mS at 100 uA, Vdsat6 0.11 V
* W = 352 um puts A level with X at tt, so the offset has no systematic part
xm6 out a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=352 l=1 nf=16 ad=51.04 as=57.42 pd=4.64 ps=49.22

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
