.subckt natrail_core vin vss gn gp vout pbias nbias icmp cmp pmos_on

* primary class-AB output
xhigh vin gn vout vss sky130_fd_pr__nfet_03v3_nvt w=55 l=0.9 mult=200 m=200
+ ad=15.95 as=15.95 pd=110.58 ps=110.58
xlow vss gp vout vout sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 mult=200 m=200
+ ad=8.7 as=8.7 pd=60.58 ps=60.58

* replica unit
xreplicahigh vin gn x vss sky130_fd_pr__nfet_03v3_nvt w=55 l=0.9
+ ad=15.95 as=15.95 pd=110.58 ps=110.58
xreplicalow vss gp x x sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5
+ ad=8.7 as=8.7 pd=60.58 ps=60.58

* conveyor standing bias
* The x source and the subtracting source are a matched pair at four unit areas
* because their difference lands directly on the sensed current.
xbiasx x pbias vin vin sky130_fd_pr__pfet_01v8 w=16 l=4
+ ad=4.64 as=4.64 pd=32.58 ps=32.58
xbiasy vout pbias vin vin sky130_fd_pr__pfet_01v8 w=16 l=4
+ ad=4.64 as=4.64 pd=32.58 ps=32.58
xbiasz sense pbias vin vin sky130_fd_pr__pfet_01v8 w=16 l=4
+ ad=4.64 as=4.64 pd=32.58 ps=32.58

* conveyor error amplifier
* An nfet pair holds x on vout with gain. A plain conveyor's x offset follows the
* mismatch of its drain voltages across corners (5 mV at ss_cold, -8 mV at ff_hot),
* and each mV of x offset moves the lower trip of range 1 by about 10%.
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=3 l=2
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
xpairx foldx x tail vss sky130_fd_pr__nfet_01v8 w=20 l=2
+ ad=5.8 as=5.8 pd=40.58 ps=40.58
xpairy foldy vout tail vss sky130_fd_pr__nfet_01v8 w=20 l=2
+ ad=5.8 as=5.8 pd=40.58 ps=40.58
* pair cascodes with their gates on vout hold both pair drains at one voltage
xpaircascodex amplified vout foldx vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
xpaircascodey error vout foldy vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
* long loads keep channel-length error small, as their drains differ by up to 0.4 V
xloadx amplified amplified vin vin sky130_fd_pr__pfet_01v8_lvt w=6 l=6
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
xloady error amplified vin vin sky130_fd_pr__pfet_01v8_lvt w=6 l=6
+ ad=1.74 as=1.74 pd=12.58 ps=12.58

* conveyor compensation
* the error node is the loop's dominant pole, below the x node's pole near 40 MHz
xcompensate error vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* level shift to the sinks
* The follower lifts the error node by one VGS, so the pair's drains stay near each other
* instead of the output pair device falling into triode at the sinks' gate voltage.
xfollow vin error drive vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xfollowbias drive nbias vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 mult=2 m=2
+ ad=0.87 as=0.87 pd=6.58 ps=6.58

* conveyor sinks for x, y and z
* Each sink has the same lvt cascode with its gate on vout, so all three sink drains
* sit at one voltage and copy the x current without channel-length error.
xsinkx cascodex drive vss vss sky130_fd_pr__nfet_01v8 w=8 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xcascodex x vout cascodex vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
xsinky cascodey drive vss vss sky130_fd_pr__nfet_01v8 w=8 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xcascodey vout vout cascodey vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
xsinkz cascodez drive vss vss sky130_fd_pr__nfet_01v8 w=8 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xcascodez sense vout cascodez vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5
+ ad=2.32 as=2.32 pd=16.58 ps=16.58

* decision pair
* The cross devices are twice the diode devices. Hysteresis needs the cross
* pair to be the stronger one, and the ratio of 2 sets the trips at 2 and 1/2
* of the reference current.
xdiodereference icmp icmp vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiodesense sense sense vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xcrossreference icmp sense vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=2 mult=2 m=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xcrosssense sense icmp vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=2 mult=2 m=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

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
* into the z cascode is the sensed current's slope times 30 ns, with the sign that takes it
* from the sensed current. The comparator then decides ahead by about the chain's own delay.
* R = 200 L / 30 ns = 313 kohm. The 6 pF blocks the mean and pmos_on rests low while the
* switches rest, so the static trip points do not move. RC = 2 us is long against a period.
xforward0 pmos_on forward0 vss sky130_fd_pr__res_high_po w=0.35 l=78.5
xforward1 forward0 forward1 vss sky130_fd_pr__res_high_po w=0.35 l=78.5
xforward2 forward1 forward2 vss sky130_fd_pr__res_high_po w=0.35 l=78.5
xforward3 forward2 forward3 vss sky130_fd_pr__res_high_po w=0.35 l=78.5
xforwardblock cascodez forward3 sky130_fd_pr__cap_mim_m3_1 w=57 l=57

* output inverter
xinvertp cmp stage vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xinvertn cmp stage vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends natrail_core
