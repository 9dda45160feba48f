.subckt natrail_power vin vss pgnd sw pg ng vout damp

* power switches
* sw swings from the NMOS's body diode, about -0.8 V, to vin plus its ring, so that vin - sw
* reaches 2.8 V in every dead time. The 5 V devices take that, where the 1.8 V ones are rated
* to 1.95 V. At L = 0.5 um a 5 um finger gives 3.68 kohm (PMOS) and 0.80 kohm (NMOS) at ss,
* -40 C, a gate drive of 1.65 V and 50 mV across, so 2048 and 442 fingers give 1.80 ohm there.
xhigh sw pg vin vin sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 m=2048 ad=1.45 as=1.45 pd=10.58 ps=10.58
* The NMOS returns to pgnd, which has bond wires of its own, so its edges stay out of vss.
xlow sw ng pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 m=442 ad=1.45 as=1.45 pd=10.58 ps=10.58

* local supply decoupling
* The PMOS draws the inductor's current and sw's charge from vin at each turn-on through the 1 nH
* bond wire. With the PMOS turned on over about 4 ns, 50 pF here and 100 pF in the damper would
* hold the ripple within its row at every corner. The decoupling is larger because it sets the
* ring of the die's supply at each edge, which at a 1.95 V input lifts vin above vss by 13 mV
* more than the 1.8 V devices' rating with 500 pF in all, and by 20 mV with 250 pF.
xdecouple vin vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 mult=200 m=200

* decoupling damper
* 200 pF alone rings with the bond wire near 350 MHz. 300 pF through 2 ohm, close to that ring's
* own impedance, damps it.
xdamper damper vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 mult=300 m=300
xdamping vin damper sky130_fd_pr__res_generic_po w=24 l=1

* ground capacitor
* At each PMOS turn-on the charge that lifts sw comes from the decoupling on vss and leaves through
* the NMOS's junction into pgnd. This capacitor returns it to vss on the die, where it would
* otherwise ring the two ground wires against each other near 2 GHz. 50 pF through 4 ohm halves
* that ring against none, and the resistor damps the capacitor against the wires.
xground ground_top vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 mult=50 m=50
xground_r pgnd ground_top sky130_fd_pr__res_generic_po w=12 l=1

* ring damping
* sw and its pad hold about 10 pF with the rated switches, which ring with the inductor near
* 7 MHz against sqrt(L/C) = 2.2 kohm. The switch puts about that much across the inductor.
* A transmission gate of 5 V devices sits on sw, so that no diffusion off sw follows its
* swing: with close low the NMOS's gate is at vss and the PMOS's at vin, and both stay off
* from -0.8 V to vin + 0.8 V on sw. The resistor keeps damp_1 near vout while they are off.
* The PMOS's well sits a fifth of the way from damp_1 to vin, 0.11 to 0.17 V above damp_1, and
* follows damp_1 through 1 pF. Its sw diffusion then passes only a few microamps while sw stands
* above vout, and the closed switch cannot carry damp_1 above the well while sw rings above vin
* at rest. The offset keeps damp_1's diffusion off when sw's falling edge pulls the well down.
* With sw near vout the 5 V devices have only 0.55 to 1.1 V of gate drive, so they are wide, and
* the gate still adds to the resistor's 1.9 kohm at ss and -40 C.
xdamp_n sw closed damp_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 m=6 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdamp_p sw close_b damp_1 damp_well sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 m=12 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 500 and 125 kohm, 3 uA at most from vin, and 100 ns with the 1 pF against a 140 ns ring at rest
xwell_top damp_well vin vss sky130_fd_pr__res_high_po w=0.35 l=500
xwell_bottom damp_well damp_1 vss sky130_fd_pr__res_high_po w=0.35 l=125
xwell_c damp_well damp_1 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* 1.9 kohm
xdamp_r damp_1 vout vss sky130_fd_pr__res_high_po w=0.69 l=3.4
* The open gate still passes charge at every edge of sw, through its junctions and through the
* NMOS, which conducts from damp_1 while the dead time holds sw at -0.8 V. 20 pF on damp_1 takes
* that charge and hands it to vout over 40 ns, which the linear loop follows.
xdamp_filter damp_1 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 mult=20 m=20

* sw sensed on the gates of a 5 V inverter, which take its whole swing
* The weak PMOS puts the threshold near 0.7 V, below vout at every corner. The capacitor holds
* sw_low inside the rails against the gates' share of sw's edges.
xsense_n sw_low sw vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsense_p sw_low sw vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsense_c sw_low vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xhigh_n sw_high sw_low vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhigh_p sw_high sw_low vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* Closing latch, close_b = nand(damp, or(closed, sw_high)). Closed at once, the switch would
* draw about 0.6 mA from vout while the body diode holds sw at -0.6 V, and that dip also starts
* range 1 switching at zero load. So damp arms the latch, and the gate closes only when sw has
* risen past the sense inverter's threshold, where it carries little current.
xclose_b_n1 close_b damp close_b_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclose_b_n2 close_b_1 closed vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclose_b_n3 close_b_1 sw_high vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclose_b_p1 close_b damp vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclose_b_p2 close_b closed close_b_2 vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclose_b_p3 close_b_2 sw_high vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 10 fF on each latch node keeps the edges of damp and sw_high from kicking them past the rails
xclose_b_c close_b vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xclose_b_1_c close_b_1 vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xclose_b_2_c close_b_2 vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xclosed_c closed vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xclosed_n closed close_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xclosed_p closed close_b vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends natrail_power
