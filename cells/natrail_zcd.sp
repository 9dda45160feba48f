.subckt natrail_zcd vin vss sw ng pbias nbias zero
* nbias is not used by this detector

* bias sources, sixteen units each for matching
xsource_ref_1 ref_1 pbias vin vin sky130_fd_pr__pfet_01v8 w=8 l=2 m=4
xsource_ref_2 ref_2 pbias ref_1 vin sky130_fd_pr__pfet_01v8 w=8 l=2 m=4
xsource_ref_3 ref_3 pbias ref_2 vin sky130_fd_pr__pfet_01v8 w=8 l=2 m=4
xsource_ref_4 cascode_bias pbias ref_3 vin sky130_fd_pr__pfet_01v8 w=8 l=2 m=4
xsource_det_1 det_1 pbias vin vin sky130_fd_pr__pfet_01v8 w=8 l=2 m=4
xsource_det_2 det_2 pbias det_1 vin sky130_fd_pr__pfet_01v8 w=8 l=2 m=4
xsource_det_3 det_3 pbias det_2 vin sky130_fd_pr__pfet_01v8 w=8 l=2 m=4
xsource_det_4 detect pbias det_3 vin sky130_fd_pr__pfet_01v8 w=8 l=2 m=4

* common-gate pair in weak inversion
xreference gate gate vss vss sky130_fd_pr__nfet_01v8 w=40 l=2
xsense drain gate sense vss sky130_fd_pr__nfet_01v8 w=40 l=2

* The cascode keeps the sense device saturated with the same drain voltage as the
* reference, and keeps its drain capacitance off detect.
xcascode_ref cascode_bias cascode_bias gate vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
xcascode detect cascode_bias drain vss sky130_fd_pr__nfet_01v8 w=4 l=0.5

* The sense current flows into sw through eleven power fingers in series, 946 times the
* on-resistance, so the static trip sits at 946 x 5 uA = 4.7 mA over corners and temperature.
* The detect node charges with only about 0.1 uA per mV of overdrive, so on the 23 mA/us
* freewheel slope the decision lags by about 115 ns, or 2.7 mA, and trips near 2 mA. The lag
* varies little over corners, because where the on-resistance is low the gain is high.
xreplica_1 sense ng replica_1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xreplica_2 replica_1 ng replica_2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xreplica_3 replica_2 ng replica_3 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xreplica_4 replica_3 ng replica_4 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xreplica_5 replica_4 ng replica_5 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xreplica_6 replica_5 ng replica_6 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xreplica_7 replica_6 ng replica_7 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xreplica_8 replica_7 ng replica_8 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xreplica_9 replica_8 ng replica_9 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xreplica_10 replica_9 ng replica_10 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xreplica_11 replica_10 ng sw vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* While ng is low, sense is clamped to vss so the pair stays balanced and the gate node
* stays put, and detect is held low so that each freewheel starts from a large current.
* The decision then rises only once the sense current has really fallen below 5 uA.
xclamp sense ng_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpulldown detect ng_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* small inverter keeps the detect capacitance low
xlarge_n large detect vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xlarge_p large detect vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* ng sense
xng_b_n ng_b ng vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xng_b_p ng_b ng vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15

* blanking delay after ng rises
xblank_1n blank_1 ng_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1
xblank_1p blank_1 ng_b vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=1
xblank_2n blank_2 blank_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1
xblank_2p blank_2 blank_1 vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=1
xblank_3n blank_3 blank_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1
xblank_3p blank_3 blank_2 vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=1
xblank_4n ng_late_b blank_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1
xblank_4p ng_late_b blank_3 vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=1

* zero = nor(large, ng_b, ng_late_b)
xzero_n1 zero large vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xzero_n2 zero ng_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xzero_n3 zero ng_late_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xzero_p1 zero_1 large vin vin sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
xzero_p2 zero_2 ng_b zero_1 vin sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
xzero_p3 zero ng_late_b zero_2 vin sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
.ends natrail_zcd
