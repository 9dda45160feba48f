.subckt natrail_driver vin vss pgnd en ready cmp zero pg ng ng_off active pmos_on damp

* input inverters
xen_b_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xen_b_p en_b en vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xready_b_n ready_b ready vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xready_b_p ready_b ready vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* run = nor(en_b, ready_b)
xrun_n1 run en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrun_n2 run ready_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrun_p1 run_1 en_b vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrun_p2 run ready_b run_1 vin sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* request = and(cmp, run)
* A stack node left floating at a rail is kicked past that rail by the next edge on a gate beside
* it. Each stack below therefore has the input that turns off last nearest its output, or a
* minimum clamp that holds the node at the other rail while the input at the rail end is off.
* Where a clamp's own edge would lift the node, a 9 fF MIM load holds it.
xrequest_b_n1 request_b cmp request_b_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrequest_b_n2 request_b_1 run vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrequest_b_p1 request_b cmp vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrequest_b_p2 request_b run vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* clamp, run low
xrequest_b_clamp request_b_1 run vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrequest_b_load request_b_1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xrequest_n request request_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrequest_p request request_b vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Zero-current latch. hold high keeps the NMOS off. It is set by zero, and also held set
* while ready is low so that it starts set at power-up. A PMOS request resets it.
xhold_n1 hold request vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhold_n2 hold hold_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhold_p1 hold_1 request vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhold_p2 hold hold_b hold_1 vin sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* In continuous conduction hold_b stays high, and hold_1 would float at vin under each request.
xhold_clamp hold_1 request vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhold_load hold_1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* 9 fF slows hold's edges, which otherwise lift damp_b and done_b past vin through their gates
xhold_node_load hold vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xhold_b_n1 hold_b zero vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhold_b_n2 hold_b ready_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhold_b_n3 hold_b hold vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhold_b_p1 hold_b_1 zero vin vin sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xhold_b_p2 hold_b_2 ready_b hold_b_1 vin sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xhold_b_p3 hold_b hold hold_b_2 vin sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* At shutdown ready falls with hold set, and hold_b_2 would float at vin.
xhold_b_clamp hold_b_2 ready_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhold_b_2_load hold_b_2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* 9 fF takes the dip that hold's fast fall couples in through the gate of xhold_p2
xhold_b_load hold_b vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* dead time, pg high sensed and delayed
* pg swings from pgnd's edge, so its sense inverter has 5 V gates.
xpg_sense_n pg_sense pg vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpg_sense_p pg_sense pg vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 5 fF steadies pg_sense against pg's edge through the sense gates
xpg_sense_load pg_sense vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
* The delay comes from short inverters into 34 fF MIM loads. Each load is tens of times the
* gate-drain capacitance of the inverter that drives it, so the input's edge cannot kick a delay
* node past the rails. The loads set the dead time, which the ripple of range 1 at ss_cold
* holds to about 4 ns there.
xpg_delay_1n pg_delay_1 pg_sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpg_delay_1p pg_delay_1 pg_sense vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpg_delay_1_load pg_delay_1 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xpg_delay_2n pg_delay_2 pg_delay_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpg_delay_2p pg_delay_2 pg_delay_1 vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpg_delay_2_load pg_delay_2 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xpg_delay_3n pmos_off pg_delay_2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpg_delay_3p pmos_off pg_delay_2 vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 14 fF against n_drive_b's swing through the gate of xn_drive_n3
xpg_delay_3_load pmos_off vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5

* dead time, ng low sensed and delayed
xng_sense_n ng_sense ng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xng_sense_p ng_sense ng vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 5 fF, as on pg_sense
xng_sense_load ng_sense vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
* short inverters into 34 fF, as for pg
xng_delay_1n ng_delay_1 ng_sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xng_delay_1p ng_delay_1 ng_sense vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xng_delay_1_load ng_delay_1 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xng_delay_2n nmos_off ng_delay_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xng_delay_2p nmos_off ng_delay_1 vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xng_delay_2_load nmos_off vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* pmos drive = nand(request, nmos_off)
* nmos_off turns off last, so it sits at the output. request is and(cmp, run) already, which keeps
* run's edges out of this stack.
xp_drive_n1 p_drive_1 request vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_drive_n3 p_drive_b nmos_off p_drive_1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_drive_p1 p_drive_b request vin vin sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp_drive_p3 p_drive_b nmos_off vin vin sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* nmos drive = nand(request_b, hold_b, pmos_off)
* pmos_off turns off last and request_b next, so they sit nearest the output.
xn_drive_n1 n_drive_1 request_b n_drive_2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn_drive_n2 n_drive_2 hold_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn_drive_n3 n_drive_b pmos_off n_drive_1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn_drive_p1 n_drive_b request_b vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_drive_p2 n_drive_b hold_b vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_drive_p3 n_drive_b pmos_off vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pg buffer into the PMOS's 13 pF
* The last stage returns to pgnd with the power NMOS, so its crowbar and gate-charge currents stay
* out of the analog ground, and its 5 V devices take pgnd's edge. Its pull-down is weak on purpose:
* pg falls in about 4 ns, which turns the PMOS on slowly enough that the charge into sw and the
* NMOS's recovery do not ring the grounds, while pg rises in about 1.5 ns to open the PMOS quickly.
xpg_1n pg_1 p_drive_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpg_1p pg_1 p_drive_b vin vin sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpg_2n pg_2 pg_1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=3 ad=1.45 as=1.45 pd=10.6 ps=10.6
xpg_2p pg_2 pg_1 vin vin sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=6 ad=1.45 as=1.45 pd=10.6 ps=10.6
xpg_3n pmos_on pg_2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=14 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpg_3p pmos_on pg_2 vin vin sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=28 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpg_4n pg pmos_on pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 m=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpg_4p pg pmos_on vin vin sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 m=120 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ng buffer into the NMOS's 3.5 pF
* ng_off, the last stage's input, also turns the detector's replica off ahead of the NMOS.
xng_1n ng_1 n_drive_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xng_1p ng_1 n_drive_b vin vin sky130_fd_pr__pfet_01v8 w=3 l=0.15 m=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xng_2n ng_off ng_1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=4 ad=1.45 as=1.45 pd=10.6 ps=10.6
xng_2p ng_off ng_1 vin vin sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=8 ad=1.45 as=1.45 pd=10.6 ps=10.6
xng_3n ng ng_off pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 m=12 ad=1.45 as=1.45 pd=10.58 ps=10.58
xng_3p ng ng_off vin vin sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 m=32 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ring damping arm, damp = and(hold, request_b)
* A request disarms it in three stages, where the PMOS gate takes seven. Small inputs keep
* request_b, which also starts the NMOS drive, fast.
xdamp_b_n1 damp_b_1 hold vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdamp_b_n2 damp_b request_b damp_b_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdamp_b_p1 damp_b hold vin vin sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdamp_b_p2 damp_b request_b vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 9 fF here and on damp keep a request's edge from lifting damp past vin
xdamp_b_node_load damp_b vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* clamp, hold low
xdamp_b_clamp damp_b_1 hold vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdamp_b_load damp_b_1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xdamp_n damp damp_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdamp_p damp damp_b vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdamp_load damp vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* shutdown hold, done = and(en_b, hold)
xdone_b_n1 done_b_1 en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdone_b_n2 done_b hold done_b_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdone_b_p1 done_b en_b vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdone_b_p2 done_b hold vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* clamp, en_b low
xdone_b_clamp done_b_1 en_b vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* The timer charges through 505 kohm into 1 pF and crosses half supply 0.35 us after done.
* It is discharged directly, not through the resistor, so a new enable restarts it at once.
* xcharge_off pulls the resistor's top to vss while done_b is high, so that the top does not
* float at vin and rise past it when xcharge turns off.
xcharge timer_top done_b vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcharge_off timer_top done_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtimer_r1 timer_top timer_1 vss sky130_fd_pr__res_high_po w=0.35 l=136
xtimer_r2 timer_1 timer_2 vss sky130_fd_pr__res_high_po w=0.35 l=136
xtimer_r3 timer_2 timer_3 vss sky130_fd_pr__res_high_po w=0.35 l=136
xtimer_r4 timer_3 timer vss sky130_fd_pr__res_high_po w=0.35 l=136
xtimer_c timer vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xdischarge timer done_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* long inverter limits the crossbar current on the slow ramp
xexpired_b_n expired_b timer vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xexpired_b_p expired_b timer vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
* 9 fF against the timer's fast discharge through the long gates
xexpired_b_load expired_b vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xexpired_n expired expired_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xexpired_p expired expired_b vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* active = nand(expired, en_b)
xactive_n1 active_1 expired vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xactive_n2 active en_b active_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xactive_p1 active expired vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xactive_p2 active en_b vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* clamp, expired low
xactive_clamp active_1 expired vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends natrail_driver
