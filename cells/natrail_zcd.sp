.subckt natrail_zcd vin vss sw ng ng_off pbias nbias active zero
* nbias is not used by this detector

* bias sources, sixteen units each for matching
* When pbias rises to vin at power-down, the gates carry the stacks' inner nodes up with them,
* and nothing else drives those nodes, so they would forward-bias their junctions to the well.
* The keepers tie them to vin while active is low.
xsource_ref_1 ref_1 pbias vin vin sky130_fd_pr__pfet_01v8 w=8 l=2 m=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
xsource_ref_2 ref_2 pbias ref_1 vin sky130_fd_pr__pfet_01v8 w=8 l=2 m=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
xsource_ref_3 ref_3 pbias ref_2 vin sky130_fd_pr__pfet_01v8 w=8 l=2 m=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
xsource_ref_4 cascode_bias pbias ref_3 vin sky130_fd_pr__pfet_01v8 w=8 l=2 m=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
xsource_det_1 det_1 pbias vin vin sky130_fd_pr__pfet_01v8 w=8 l=2 m=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
xsource_det_2 det_2 pbias det_1 vin sky130_fd_pr__pfet_01v8 w=8 l=2 m=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
xsource_det_3 det_3 pbias det_2 vin sky130_fd_pr__pfet_01v8 w=8 l=2 m=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
xsource_det_4 detect pbias det_3 vin sky130_fd_pr__pfet_01v8 w=8 l=2 m=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
xkeep_ref_1 ref_1 active vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkeep_ref_2 ref_2 active vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkeep_ref_3 ref_3 active vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkeep_det_1 det_1 active vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkeep_det_2 det_2 active vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkeep_det_3 det_3 active vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* common-gate pair in weak inversion
xreference gate gate vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
xsense drain gate sense vss sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6

* The cascode keeps the sense device saturated with the same drain voltage as the
* reference, and keeps its drain capacitance off detect.
xcascode_ref cascode_bias cascode_bias gate vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcascode detect cascode_bias drain vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* The sense current flows into sw through five pairs of power fingers in series, 1105 times
* the on-resistance of the 442-finger NMOS, so the static trip sits at 1105 x 5 uA = 5.5 mA over
* corners and temperature. The detect node charges with only about 0.1 uA per mV of overdrive, so
* on the 23 mA/us freewheel slope the decision lags by more than 100 ns, and the detector trips
* at 1.6 to 1.9 mA over corners (step and shutdown benches). The lag varies little over corners,
* because where the on-resistance is low the gain is high. The fingers are the switch's own 5 V device, which takes sw's swing. Their gates are
* driven from vin to vss as the NMOS's are from vin to pgnd, so the on-resistance still tracks.
xreplica_1 sense sense_on replica_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xreplica_2 replica_1 sense_on replica_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xreplica_3 replica_2 sense_on replica_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xreplica_4 replica_3 sense_on replica_4 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xreplica_5 replica_4 sense_on sw vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* The replica turns on only once ng has been high for the blanking delay, when the NMOS is fully
* on and sw has come up from its body diode's -0.7 V to -I*Ron, and turns off with the driver's
* ng_off, two stages before ng falls, so that it is off before the NMOS's body diode takes sw
* below vss. While it is off, sense and every inner node are clamped to vss, because with its gates
* at vss the finger on sw still conducts once sw falls below vss, and would pull the string down
* with it. The clamps next to sw are wider, as they take that finger's current and hold the next
* finger off.
* detect is held low too, so that each freewheel starts from a large current and the decision
* rises only once the sense current has really fallen below 5 uA.
xclamp sense sense_off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclamp_1 replica_1 sense_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclamp_2 replica_2 sense_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclamp_3 replica_3 sense_off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclamp_4 replica_4 sense_off vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpulldown detect sense_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* small inverter keeps the detect capacitance low
xlarge_n large detect vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlarge_p large detect vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ng sense, on 5 V gates because ng swings from pgnd's edge
xng_b_n ng_b ng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xng_b_p ng_b ng vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26

* blanking delay after ng rises
* Short-channel inverters and 0.1 pF capacitors set the delay, about 1 ns a stage. Long-channel
* inverters would couple their inputs' edges past the rails through their gate-drain capacitance.
xblank_1n blank_1 ng_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xblank_1p blank_1 ng_b vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xblank_2n blank_2 blank_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xblank_2p blank_2 blank_1 vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xblank_3n blank_3 blank_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xblank_3p blank_3 blank_2 vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xblank_4n ng_late_b blank_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xblank_4p ng_late_b blank_3 vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xblank_1c blank_1 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xblank_2c blank_2 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xblank_3c blank_3 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xblank_4c ng_late_b vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* sense_on = nor(ng_off, ng_late_b)
* The ng_off pulldown is wide, so that the replica's 0.1 pF of gates falls within 0.2 ns of ng_off.
xsense_on_n1 sense_on ng_off vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsense_on_n2 sense_on ng_late_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsense_on_p1 sense_on_1 ng_off vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsense_on_p2 sense_on ng_late_b sense_on_1 vin sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsense_off_n sense_off sense_on vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsense_off_p sense_off sense_on vin vin sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.92 ps=3.92

* zero, the inverse of large
* detect is held low while the replica is off, so large alone carries the blanking.
xzero_n zero large vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xzero_p zero large vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends natrail_zcd
