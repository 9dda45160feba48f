.subckt natrail_ota vin vss inp inn out pbias

* tail, three pbias units
xtail tail pbias vin vin sky130_fd_pr__pfet_01v8 w=8 l=2 m=3 ad=2.32 as=2.32 pd=16.58 ps=16.58

* input pair, 50 um2 each for 7.4 mV of offset at 3 sigma
* The lvt pair keeps the tail in saturation at 1.65 V and -40 C. Its wells sit at the tail, so the
* pair has no body effect.
xinp first inp tail tail sky130_fd_pr__pfet_01v8_lvt w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
xinn mirror inn tail tail sky130_fd_pr__pfet_01v8_lvt w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58

* mirror load, long for a small share of the offset
xloadd mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xloado first mirror vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* second stage, nine pbias units
* The driver is kept narrow for a small first-stage node. Its gate sits about 45 mV above the
* mirror, which the first stage's gain turns into 1 mV of systematic offset.
xdriver out first vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.35 m=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource out pbias vin vin sky130_fd_pr__pfet_01v8 w=8 l=2 m=9 ad=2.32 as=2.32 pd=16.58 ps=16.58

* miller compensation
* The capacitor sets 45 MHz at ff, where the pair's gm/ID is lowest. The nulling resistor of about
* 7.9 kohm puts the zero near the second pole.
xnull first zero vss sky130_fd_pr__res_high_po w=0.69 l=16
xmiller zero out sky130_fd_pr__cap_mim_m3_1 w=13 l=13

.ends natrail_ota
