.subckt natrail_core vin vss gn gp vout pbias nbias icmp cmp

* primary class-AB output
xhigh vin gn vout vss sky130_fd_pr__nfet_03v3_nvt w=55 l=0.9 m=200
+ ad=15.95 as=15.95 pd=110.58 ps=110.58
xlow vss gp vout vout sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 m=200
+ ad=8.7 as=8.7 pd=60.58 ps=60.58

* replica unit
xreplicahigh vin gn x vss sky130_fd_pr__nfet_03v3_nvt w=55 l=0.9
+ ad=15.95 as=15.95 pd=110.58 ps=110.58
xreplicalow vss gp x x sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5
+ ad=8.7 as=8.7 pd=60.58 ps=60.58

* conveyor standing bias
* The x source and the subtraction source are a matched pair at four unit areas
* because their difference lands directly on the sensed current.
xbiasx x pbias vin vin sky130_fd_pr__pfet_01v8 w=16 l=4
+ ad=4.64 as=4.64 pd=32.58 ps=32.58
xbiasy vout pbias vin vin sky130_fd_pr__pfet_01v8 w=8 l=2
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
xbiasz z pbias vin vin sky130_fd_pr__pfet_01v8 w=16 l=4
+ ad=4.64 as=4.64 pd=32.58 ps=32.58

* conveyor, y side diode holds x at vout
xconveyy gate gate vout vout sky130_fd_pr__pfet_01v8_lvt w=60 l=1
+ ad=17.4 as=17.4 pd=120.58 ps=120.58
xconveyx mirror gate x x sky130_fd_pr__pfet_01v8_lvt w=60 l=1
+ ad=17.4 as=17.4 pd=120.58 ps=120.58

* conveyor mirror and z output
xmirrorin mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=24 l=2
+ ad=6.96 as=6.96 pd=48.58 ps=48.58
xmirrory gate mirror vss vss sky130_fd_pr__nfet_01v8 w=24 l=2
+ ad=6.96 as=6.96 pd=48.58 ps=48.58
xmirrorz z mirror vss vss sky130_fd_pr__nfet_01v8 w=24 l=2
+ ad=6.96 as=6.96 pd=48.58 ps=48.58

* z cascode into the decision node
* The cascode keeps the subtraction source out of triode while the decision
* node sits near vin. It is lvt with its gate on vout, so z sits near the
* mirror's diode voltage.
xcascode sense vout z vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5
+ ad=2.32 as=2.32 pd=16.58 ps=16.58

* decision pair
* The cross devices are twice the diode devices. Hysteresis needs the cross
* pair to be the stronger one, and the ratio of 2 sets the trips at 2 and 1/2
* of the reference current.
xdiodereference icmp icmp vin vin sky130_fd_pr__pfet_01v8_lvt w=4 l=2
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xdiodesense sense sense vin vin sky130_fd_pr__pfet_01v8_lvt w=4 l=2
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xcrossreference icmp sense vin vin sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=2
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xcrosssense sense icmp vin vin sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=2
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

* output inverter
xinvertp cmp stage vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xinvertn cmp stage vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends natrail_core
