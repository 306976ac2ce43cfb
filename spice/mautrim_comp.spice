* Miller compensation

.subckt mautrim_comp a out vss
* nulling resistor, about 2 kOhm so that Rz gm6 stays above 1.5 at every corner
xrz a mid vss sky130_fd_pr__res_high_po w=1.41 l=7.4

* Cc, about 2 pF; bottom plate on OUT, which the second stage drives hard
xcc mid out sky130_fd_pr__cap_mim_m3_1 w=32 l=32
.ends
