.subckt natrail_zcd vin vss sw ng pbias nbias zero
* nbias is not used by this detector

* bias sources, sixteen units each for matching
xsource_ref_1 ref_1 pbias vin vin sky130_fd_pr__pfet_01v8 w=8 l=2 m=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
xsource_ref_2 ref_2 pbias ref_1 vin sky130_fd_pr__pfet_01v8 w=8 l=2 m=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
xsource_ref_3 ref_3 pbias ref_2 vin sky130_fd_pr__pfet_01v8 w=8 l=2 m=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
xsource_ref_4 cascode_bias pbias ref_3 vin sky130_fd_pr__pfet_01v8 w=8 l=2 m=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
xsource_det_1 det_1 pbias vin vin sky130_fd_pr__pfet_01v8 w=8 l=2 m=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
xsource_det_2 det_2 pbias det_1 vin sky130_fd_pr__pfet_01v8 w=8 l=2 m=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
xsource_det_3 det_3 pbias det_2 vin sky130_fd_pr__pfet_01v8 w=8 l=2 m=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
xsource_det_4 detect pbias det_3 vin sky130_fd_pr__pfet_01v8 w=8 l=2 m=4 ad=2.32 as=2.32 pd=16.6 ps=16.6

* common-gate pair in weak inversion
xreference gate gate vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
xsense drain gate sense vss sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6

* The cascode keeps the sense device saturated with the same drain voltage as the
* reference, and keeps its drain capacitance off detect.
xcascode_ref cascode_bias cascode_bias gate vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcascode detect cascode_bias drain vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* The sense current flows into sw through five pairs of power fingers in series, 1100 times
* the on-resistance of the 440-finger NMOS, so the static trip sits at 1100 x 5 uA = 5.5 mA over
* corners and temperature. The detect node charges with only about 0.1 uA per mV of overdrive, so
* on the 23 mA/us freewheel slope the decision lags by about 115 ns, or 2.7 mA, and trips near
* 2.8 mA. The lag varies little over corners, because where the on-resistance is low the gain is
* high. The fingers are the switch's own 5 V device, which takes sw's swing.
xreplica_1 sense ng replica_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xreplica_2 replica_1 ng replica_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xreplica_3 replica_2 ng replica_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xreplica_4 replica_3 ng replica_4 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xreplica_5 replica_4 ng sw vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* While ng is low, sense is clamped to vss so the pair stays balanced and the gate node
* stays put, and detect is held low so that each freewheel starts from a large current.
* The decision then rises only once the sense current has really fallen below 5 uA.
xclamp sense ng_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpulldown detect ng_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* small inverter keeps the detect capacitance low
xlarge_n large detect vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlarge_p large detect vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ng sense, on 5 V gates because ng swings from pgnd's edge
xng_b_n ng_b ng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xng_b_p ng_b ng vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26

* blanking delay after ng rises
xblank_1n blank_1 ng_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xblank_1p blank_1 ng_b vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xblank_2n blank_2 blank_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xblank_2p blank_2 blank_1 vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xblank_3n blank_3 blank_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xblank_3p blank_3 blank_2 vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xblank_4n ng_late_b blank_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xblank_4p ng_late_b blank_3 vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* zero = nor(large, ng_b, ng_late_b)
xzero_n1 zero large vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xzero_n2 zero ng_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xzero_n3 zero ng_late_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xzero_p1 zero_1 large vin vin sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xzero_p2 zero_2 ng_b zero_1 vin sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xzero_p3 zero ng_late_b zero_2 vin sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends natrail_zcd
