.subckt natrail_core vin vss gn gp vout pbias nbias icmp cmp pmos_on range active

* primary class-AB output
xhigh vin gn vout vss sky130_fd_pr__nfet_03v3_nvt w=55 l=0.9 mult=200 m=200
+ ad=15.95 as=15.95 pd=110.58 ps=110.58
xlow vss gp vout vout sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 mult=200 m=200
+ ad=8.7 as=8.7 pd=60.58 ps=60.58

* replica unit
* The replica's low side has its well on vout, not x, so it shares the primary's well at the
* array centre. The conveyor holds x within a millivolt of vout, so its body effect is negligible.
xreplicahigh vin gn x vss sky130_fd_pr__nfet_03v3_nvt w=55 l=0.9
+ ad=15.95 as=15.95 pd=110.58 ps=110.58
xreplicalow vss gp x vout sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5
+ ad=8.7 as=8.7 pd=60.58 ps=60.58

* conveyor standing bias, 2.5 uA a unit
* Long sources at half the pbias unit's W/L keep their mismatch near 1% of the lower trip
* of range 1. The x source and the two subtracting sources on sense are one common-centroid group.
xbiasx x pbias vin vin sky130_fd_pr__pfet_01v8 w=16 l=8
+ ad=4.64 as=4.64 pd=32.58 ps=32.58
xbiasz1 sense pbias vin vin sky130_fd_pr__pfet_01v8 w=16 l=8
+ ad=4.64 as=4.64 pd=32.58 ps=32.58
xbiasz2 sense pbias vin vin sky130_fd_pr__pfet_01v8 w=16 l=8
+ ad=4.64 as=4.64 pd=32.58 ps=32.58

* conveyor error amplifier
* Each mV of x offset moves the lower trip of range 1 by about 10%, so the pair is 160 um2 a
* side in weak inversion and its loads are long lvt devices at low gm/ID.
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=3 l=2
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
xpairx foldx x tail vss sky130_fd_pr__nfet_01v8 w=40 l=4
+ ad=11.6 as=11.6 pd=80.58 ps=80.58
xpairy foldy vout tail vss sky130_fd_pr__nfet_01v8 w=40 l=4
+ ad=11.6 as=11.6 pd=80.58 ps=80.58
* pair cascodes with their gates on vout hold both pair drains at one voltage
xpaircascodex amplified vout foldx vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
xpaircascodey error vout foldy vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
xloadx amplified amplified vin vin sky130_fd_pr__pfet_01v8_lvt w=24 l=12
+ ad=6.96 as=6.96 pd=48.58 ps=48.58
xloady error amplified vin vin sky130_fd_pr__pfet_01v8_lvt w=24 l=12
+ ad=6.96 as=6.96 pd=48.58 ps=48.58

* conveyor compensation
* the error node is the loop's dominant pole
xcompensate error vss sky130_fd_pr__cap_mim_m3_1 w=9 l=9

* level shift to the sinks
* The follower lifts the error node by one VGS. It carries 20 uA because it drives the gates
* of three large sinks.
xfollow vin error drive vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5
+ ad=4.64 as=4.64 pd=32.58 ps=32.58
xfollowbias drive nbias vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 mult=4 m=4
+ ad=0.87 as=0.87 pd=6.58 ps=6.58

* conveyor sinks, x and two for z
* The sinks are 64 um2 at W/L = 4, so the x and z copies match within about 0.5%. Their lvt
* cascodes have their gates on vout, so every sink drain sits at one voltage.
xsinkx cascodex drive vss vss sky130_fd_pr__nfet_01v8 w=16 l=4
+ ad=4.64 as=4.64 pd=32.58 ps=32.58
xcascodex x vout cascodex vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
xsinkz1 cascodez drive vss vss sky130_fd_pr__nfet_01v8 w=16 l=4
+ ad=4.64 as=4.64 pd=32.58 ps=32.58
xsinkz2 cascodez drive vss vss sky130_fd_pr__nfet_01v8 w=16 l=4
+ ad=4.64 as=4.64 pd=32.58 ps=32.58
xcascodez sense vout cascodez vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5
+ ad=4.64 as=4.64 pd=32.58 ps=32.58

* decision pair
* The cross devices are twice the diode devices, so the trips sit at twice and half the
* reference current. These are pfet_01v8, not lvt. The lvt pair's trips closed in to 1.5 and
* 0.64 of the reference at ff and 105 C, where this pair holds 1.92 and 0.52 at every corner.
* Longer devices decide more slowly, because the larger VSG leaves the z cascode less room.
xdiodereference icmp icmp vin vin sky130_fd_pr__pfet_01v8 w=16 l=0.5
+ ad=4.64 as=4.64 pd=32.58 ps=32.58
xdiodesense sense sense vin vin sky130_fd_pr__pfet_01v8 w=16 l=0.5
+ ad=4.64 as=4.64 pd=32.58 ps=32.58
xcrossreference icmp sense vin vin sky130_fd_pr__pfet_01v8 w=16 l=0.5 mult=2 m=2
+ ad=4.64 as=4.64 pd=32.58 ps=32.58
xcrosssense sense icmp vin vin sky130_fd_pr__pfet_01v8 w=16 l=0.5 mult=2 m=2
+ ad=4.64 as=4.64 pd=32.58 ps=32.58

* swing clamps
* Without them the off node rests within 0.1 V of vin, and the upper trip of range 0 took 55 ns
* at tt to pull it back. The clamps hold the two nodes within about one threshold of each other,
* which takes 15 to 25 ns off the chain. Near the trips the nodes are close, so they conduct
* nothing there and the static trips do not move.
xclampsense sense sense icmp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xclampreference icmp icmp sense vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* gain stage
xcopysense fold sense vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xcopyreference stage icmp vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xloadfold fold fold vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xloadstage stage fold vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* delay feed-forward
* pmos_on swings about its mean by the inductor voltage, so the current through this network
* into the z cascode is the sensed current's slope times tau, with the sign that takes it from
* the sensed current. The comparator then decides ahead by tau. With two z sinks, R = 100 L / tau.
* Range 0 shorts the second pair of strips and takes 36 ns (131 kohm), under its window's bound
* of 1.5 mA L / vin. Range 1 takes 15 ns (313 kohm), two thirds of its bound. The capacitor
* blocks the mean and pmos_on rests low while the switches rest, so the static trips hold.
xforward0 pmos_on forward0 vss sky130_fd_pr__res_high_po w=0.35 l=64.9
xforward1 forward0 forward1 vss sky130_fd_pr__res_high_po w=0.35 l=64.9
xforward2 forward1 forward2 vss sky130_fd_pr__res_high_po w=0.35 l=90.5
xforward3 forward2 forward3 vss sky130_fd_pr__res_high_po w=0.35 l=90.5
xforwardshort forward1 range_b forward3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xforwardblock cascodez forward3 sky130_fd_pr__cap_mim_m3_1 w=57 l=57

* range inverter
xrangep range_b range vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
xrangen range_b range vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

* shutdown clamps
* With pbias at vin and nbias at vss the loads pull the error node to vin, and the follower then
* turns the sinks and their cascodes on from vin through the replica and the decision diodes. The
* clamps hold leakage only, so they are of minimum width. The error clamp is 0.5 um long to keep
* its own leakage off the dominant node while active.
xactivep active_b active vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
xactiven active_b active vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xclamperror error active_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xclampdrive drive active_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
* Unclamped, the gain stage's output falls at ff_hot and sets cmp. This clamp holds cmp low. It is
* 0.5 um long so that its gate contact clears the active inverter's in the diffusion they share.
xclampstage stage active vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
+ ad=0.24 as=0.24 pd=2.26 ps=2.26

* output inverter
xinvertp cmp stage vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xinvertn cmp stage vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends natrail_core
