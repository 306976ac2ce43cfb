* feedback divider

.subckt mautrim_divider out inn vref vss
* ten equal units of about 20 kOhm, so the gain is set by a count and not by a ratio of sizes
* 200 kOhm in all keeps stage 2 unloaded; 1.41 um wide for 0.2 % unit matching
* Rf, nine units from OUT to INN
xr1 out n1 vss sky130_fd_pr__res_high_po w=1.41 l=85
xr2 n1 n2 vss sky130_fd_pr__res_high_po w=1.41 l=85
xr3 n2 n3 vss sky130_fd_pr__res_high_po w=1.41 l=85
xr4 n3 n4 vss sky130_fd_pr__res_high_po w=1.41 l=85
xr5 n4 n5 vss sky130_fd_pr__res_high_po w=1.41 l=85
xr6 n5 n6 vss sky130_fd_pr__res_high_po w=1.41 l=85
xr7 n6 n7 vss sky130_fd_pr__res_high_po w=1.41 l=85
xr8 n7 n8 vss sky130_fd_pr__res_high_po w=1.41 l=85
xr9 n8 inn vss sky130_fd_pr__res_high_po w=1.41 l=85

* Rg, one unit from INN to VREF
xr10 inn vref vss sky130_fd_pr__res_high_po w=1.41 l=85

* end dummies, so that the outer units of the string see the same neighbours as the inner ones
xrd1 vss vss vss sky130_fd_pr__res_high_po w=1.41 l=85
xrd2 vss vss vss sky130_fd_pr__res_high_po w=1.41 l=85
.ends
