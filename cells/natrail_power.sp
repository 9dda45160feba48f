.subckt natrail_power vin vss pgnd sw pg ng vout damp
* 464 fingers give 1.75 ohm at ss, -40 C, VSG = 1.65 V
xhigh sw pg vin vin sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=464 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 86 fingers give 1.75 ohm at ss, -40 C, VGS = 1.65 V. The NMOS is kept near 2 ohm, not
* smaller, because the detector resolves its sw voltage in millivolts.
* The NMOS returns to pgnd, which has bond wires of its own, so its edges stay out of vss.
xlow sw ng pgnd pgnd sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=86 ad=1.45 as=1.45 pd=10.58 ps=10.58
* local supply decoupling
* The PMOS draws up to 20 mA in 1 ns edges through the vin bond wire. Without 100 pF here the supply
* bounce reaches the linear stage's drains and bias and puts 70 mV spikes on vout. The drawn core
* couples vin to vout by about 1 pF between its plates, so 200 pF keeps the bounce's share of the
* ripple within the row at ff_hot.
xdecouple vin vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 mult=200 m=200

* decoupling damper
* 100 pF alone rings with 1 nH of bond wire near 500 MHz at 0.1 V. 300 pF through 2 ohm, close to
* that ring's own impedance, damps it and takes about 9 mV off the ripple at ff_hot.
xdamper damper vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 mult=300 m=300
xdamping vin damper sky130_fd_pr__res_generic_po w=24 l=1

* ring damping
* sw and its pad hold about 3.5 pF, which rings with the inductor at 12.4 MHz against
* sqrt(L/C) = 3.7 kohm. The switch puts that much across the inductor, for a Q of 1. At
* critical damping (1.9 kohm) the ring's current stops within a few ns, the linear stage
* overshoots, and the sensing chain then starts range 1 switching at zero load.
* The PMOS blocks while close_b is high, because its source vout stays below its gate vin
* whatever sw does. The native device, off with its gate at vss, keeps the node between
* them below vin when sw rises to vin + 0.8 V.
* 3.1 kohm, so that the devices change the total by 5% over corners
xdamp_r sw damp_1 vss sky130_fd_pr__res_high_po w=0.69 l=5.5
* native, as vout on its source leaves 0.55 V of gate drive at 1.65 V, 280 ohm
xdamp_n damp_1 damp damp_2 vss sky130_fd_pr__nfet_03v3_nvt w=5 l=0.5 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
* lvt, 340 ohm with 1.1 V of gate drive
xdamp_p damp_2 close_b vout vin sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Closing latch, close_b = nand(damp, or(closed, damp_2 high)). Closed at once, the switch would
* draw 0.9 mA from vout while the body diode holds sw at -0.6 V, and that dip also starts range 1
* switching at zero load. damp arms the native device, which carries sw to damp_2, and the PMOS
* closes only when sw has risen near vout, where the switch carries no current. The weak
* damp_2 device sets that level at 0.75 to 1.2 V over corners.
xclose_b_n1 close_b damp close_b_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xclose_b_n2 close_b_1 closed vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xclose_b_n3 close_b_1 damp_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1
xclose_b_p1 close_b damp vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.15
xclose_b_p2 close_b closed close_b_2 vin sky130_fd_pr__pfet_01v8 w=1 l=0.15
xclose_b_p3 close_b_2 damp_2 vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15
xclosed_n closed close_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xclosed_p closed close_b vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends natrail_power
