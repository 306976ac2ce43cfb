* feedback divider with gain select

.subckt mautrim_divider out inn vref gain vdd vss
* twenty equal units of 30.1 squares (about 9.65 kOhm by the sheet, 10.07 kOhm with the heads at tt),
* so either gain is a count of units and not a ratio of sizes
* 193 kOhm by the sheet keeps stage 2 unloaded
* 1.41 um wide: one unit matches to a sigma of about 0.28 % to 0.30 %, read from the DC gain on the
* 50 trim samples (make trim on revision 3ead90f), which spread by 0.27 % at 20, one unit against
* nineteen (0.975 of a unit's sigma), and by 0.20 % at 10, two units against eighteen (0.671 of it)
* eighteen units from OUT to T2
xr1 out n1 vss sky130_fd_pr__res_high_po w=1.41 l=42.5
xr2 n1 n2 vss sky130_fd_pr__res_high_po w=1.41 l=42.5
xr3 n2 n3 vss sky130_fd_pr__res_high_po w=1.41 l=42.5
xr4 n3 n4 vss sky130_fd_pr__res_high_po w=1.41 l=42.5
xr5 n4 n5 vss sky130_fd_pr__res_high_po w=1.41 l=42.5
xr6 n5 n6 vss sky130_fd_pr__res_high_po w=1.41 l=42.5
xr7 n6 n7 vss sky130_fd_pr__res_high_po w=1.41 l=42.5
xr8 n7 n8 vss sky130_fd_pr__res_high_po w=1.41 l=42.5
xr9 n8 n9 vss sky130_fd_pr__res_high_po w=1.41 l=42.5
xr10 n9 n10 vss sky130_fd_pr__res_high_po w=1.41 l=42.5
xr11 n10 n11 vss sky130_fd_pr__res_high_po w=1.41 l=42.5
xr12 n11 n12 vss sky130_fd_pr__res_high_po w=1.41 l=42.5
xr13 n12 n13 vss sky130_fd_pr__res_high_po w=1.41 l=42.5
xr14 n13 n14 vss sky130_fd_pr__res_high_po w=1.41 l=42.5
xr15 n14 n15 vss sky130_fd_pr__res_high_po w=1.41 l=42.5
xr16 n15 n16 vss sky130_fd_pr__res_high_po w=1.41 l=42.5
xr17 n16 n17 vss sky130_fd_pr__res_high_po w=1.41 l=42.5
xr18 n17 t2 vss sky130_fd_pr__res_high_po w=1.41 l=42.5

* T2, two units above VREF, for a gain of 10
xr19 t2 t1 vss sky130_fd_pr__res_high_po w=1.41 l=42.5

* T1, one unit above VREF, for a gain of 20
xr20 t1 vref vss sky130_fd_pr__res_high_po w=1.41 l=42.5

* end dummies, so that the outer units of the string see the same neighbours as the inner ones
xrd1 vss vss vss sky130_fd_pr__res_high_po w=1.41 l=42.5
xrd2 vss vss vss sky130_fd_pr__res_high_po w=1.41 l=42.5

* gain select drive
* INN is a gate, so the switches carry no DC current and their drive is static
xinvp gain_n gain vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1 ps=1     $ minimum size, static drive
xinvn gain_n gain vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1 ps=1     $ minimum size, static drive

* tap switches, transmission gates drawn as one pfet row and one nfet row of T2, INN and T1 strips
* Each switch is one finger, and INN is the middle strip that the two switches of a row share, so
* each takes half of its area.
* At ss, -40 C and 1.62 V the nfet's source sits 0.9 V above its body and it barely conducts, so
* the pfet carries the switch there; the nfet helps at the fast corners.
* T2 to INN, on while GAIN is low
xs2n inn gain_n t2 vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=0.725 as=1.45 pd=0.29 ps=5.58   $ shortest length, takes Ron to 0.2 kOhm at ff
xs2p inn gain t2 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=1.45 as=2.9 pd=0.29 ps=10.58    $ shortest lvt length, 2.45 kOhm at ss_cold, half the 5 kOhm budget

* T1 to INN, on while GAIN is high
xs1n inn gain t1 vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=0.725 as=1.45 pd=0.29 ps=5.58   $ as xs2n
xs1p inn gain_n t1 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=1.45 as=2.9 pd=0.29 ps=10.58    $ as xs2p
.ends
