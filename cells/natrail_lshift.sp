.subckt natrail_lshift vin vss in gn gp pbias nbias active

* follower currents
* 30 units of 5 uA put the gn and gp poles near 4 mS over 8 pF
xsource vin pbias gn vin sky130_fd_pr__pfet_01v8 w=8 l=2 mult=30 m=30
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
xsink gp nbias vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 mult=30 m=30
+ ad=0.87 as=0.87 pd=6.58 ps=6.58

* translinear followers
* each is 26 output units wide, so 150 uA here gives about 0.6 mA of class-AB quiescent
* in the output stage. The lvt follower's well sits on its source, as the output's does.
xup vss in gn gn sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 mult=26 m=26
+ ad=8.7 as=8.7 pd=60.58 ps=60.58
xdown vin in gp vss sky130_fd_pr__nfet_03v3_nvt w=55 l=0.9 mult=26 m=26
+ ad=15.95 as=15.95 pd=110.58 ps=110.58

* shutdown clamps
xinvert_p activeb active vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15
xinvert_n activeb active vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xclamp_n gn activeb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
xclamp_p gp active vin vin sky130_fd_pr__pfet_01v8 w=4 l=0.15

* wire estimates
cwire_gn gn vss 50f
cwire_gp gp vss 50f
.ends natrail_lshift
