* a two-level driver with one switch pair on sw
.subckt chip vin vss pgnd sw in
xstage vin vss in out stage
xlow sw out pgnd pgnd sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=10
xhigh sw out vin vin sky130_fd_pr__pfet_01v8
+ w=5 l=0.15 m=20
cout out vss 10f
.ends chip

.subckt stage vin vss in out
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xtwin out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp out in vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.15
xthick mid in vss vss sky130_fd_pr__nfet_g5v0d10v5 w = 1 l = 0.5
xload vin mid vss sky130_fd_pr__res_high_po w=0.35 l=10
.ends stage
