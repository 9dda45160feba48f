.subckt natrail_lshift vin vss in gn gp pbias nbias ready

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

* clamps, held until ready
* ready, not active, releases them, as it releases the OTA's output, so that gn and gp are held
* through the bias's wake and nothing lifts gp above vin while the followers' currents start.
xinvert_p ready_b ready vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvert_n ready_b ready vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xclamp_n gn ready_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclamp_p gp ready vin vin sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire estimates
cwire_gn gn vss 50f
cwire_gp gp vss 50f
.ends natrail_lshift
