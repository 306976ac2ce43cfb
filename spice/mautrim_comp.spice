* Miller compensation

.subckt mautrim_comp a out vss
* nulling resistor, about 2.35 kOhm, so that Rz gm6 stays above 1.5 at every corner and the zero
* gives back part of the phase that M6's gate area costs on A
xrz a mid vss sky130_fd_pr__res_high_po w=1.41 l=9

* Cc, about 2.6 pF (36 um x 36 um) for the phase margin with M6's gate on A; bottom plate on OUT,
* which the second stage drives hard
xcc mid out sky130_fd_pr__cap_mim_m3_1 w=36 l=36
.ends
