.subckt natrail_driver vin vss pgnd en ready cmp zero pg ng active pmos_on damp

* input inverters
xen_b_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xen_b_p en_b en vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15
xready_b_n ready_b ready vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xready_b_p ready_b ready vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15

* run = nor(en_b, ready_b)
xrun_n1 run en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xrun_n2 run ready_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xrun_p1 run_1 en_b vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.15
xrun_p2 run ready_b run_1 vin sky130_fd_pr__pfet_01v8 w=2 l=0.15

* request = and(cmp, run)
xrequest_b_n1 request_b cmp request_b_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xrequest_b_n2 request_b_1 run vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xrequest_b_p1 request_b cmp vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15
xrequest_b_p2 request_b run vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15
xrequest_n request request_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xrequest_p request request_b vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15

* Zero-current latch. hold high keeps the NMOS off. It is set by zero, and also held set
* while ready is low so that it starts set at power-up. A PMOS request resets it.
xhold_n1 hold request vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xhold_n2 hold hold_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xhold_p1 hold_1 request vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.15
xhold_p2 hold hold_b hold_1 vin sky130_fd_pr__pfet_01v8 w=2 l=0.15
xhold_b_n1 hold_b zero vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xhold_b_n2 hold_b ready_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xhold_b_n3 hold_b hold vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xhold_b_p1 hold_b_1 zero vin vin sky130_fd_pr__pfet_01v8 w=3 l=0.15
xhold_b_p2 hold_b_2 ready_b hold_b_1 vin sky130_fd_pr__pfet_01v8 w=3 l=0.15
xhold_b_p3 hold_b hold hold_b_2 vin sky130_fd_pr__pfet_01v8 w=3 l=0.15

* dead time, pg high sensed and delayed
xpg_sense_n pg_sense pg vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xpg_sense_p pg_sense pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15
xpg_delay_1n pg_delay_1 pg_sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.2
xpg_delay_1p pg_delay_1 pg_sense vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=1.2
xpg_delay_2n pg_delay_2 pg_delay_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.2
xpg_delay_2p pg_delay_2 pg_delay_1 vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=1.2
xpg_delay_3n pmos_off pg_delay_2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xpg_delay_3p pmos_off pg_delay_2 vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15

* dead time, ng low sensed and delayed
xng_sense_n ng_sense ng vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xng_sense_p ng_sense ng vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15
xng_delay_1n ng_delay_1 ng_sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.2
xng_delay_1p ng_delay_1 ng_sense vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=1.2
xng_delay_2n nmos_off ng_delay_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.2
xng_delay_2p nmos_off ng_delay_1 vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=1.2

* pmos drive = nand(cmp, run, nmos_off)
xp_drive_n1 p_drive_b cmp p_drive_1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
xp_drive_n2 p_drive_1 run p_drive_2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
xp_drive_n3 p_drive_2 nmos_off vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
xp_drive_p1 p_drive_b cmp vin vin sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
xp_drive_p2 p_drive_b run vin vin sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
xp_drive_p3 p_drive_b nmos_off vin vin sky130_fd_pr__pfet_01v8 w=1.5 l=0.15

* nmos drive = nand(request_b, hold_b, pmos_off)
xn_drive_n1 n_drive_b request_b n_drive_1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
xn_drive_n2 n_drive_1 hold_b n_drive_2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
xn_drive_n3 n_drive_2 pmos_off vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
xn_drive_p1 n_drive_b request_b vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15
xn_drive_p2 n_drive_b hold_b vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15
xn_drive_p3 n_drive_b pmos_off vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15

* pg buffer, taper 3.8 into 2.5 pF
* The last stages of both buffers return to pgnd with the power NMOS, so their crowbar and
* gate-charge currents stay out of the analog ground.
xpg_1n pg_1 p_drive_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
xpg_1p pg_1 p_drive_b vin vin sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=2
xpg_2n pg_2 pg_1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=3
xpg_2p pg_2 pg_1 vin vin sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=6
xpg_3n pmos_on pg_2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=14
xpg_3p pmos_on pg_2 vin vin sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=28
xpg_4n pg pmos_on pgnd pgnd sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=43 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpg_4p pg pmos_on vin vin sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=85 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ng buffer, taper 3.4 into 0.4 pF
xng_1n ng_1 n_drive_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
xng_1p ng_1 n_drive_b vin vin sky130_fd_pr__pfet_01v8 w=3 l=0.15 m=2
xng_2n ng_2 ng_1 vss vss sky130_fd_pr__nfet_01v8 w=5.5 l=0.15 m=2
xng_2p ng_2 ng_1 vin vin sky130_fd_pr__pfet_01v8 w=5.5 l=0.15 m=4
xng_3n ng ng_2 pgnd pgnd sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
xng_3p ng ng_2 vin vin sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ring damping arm, damp = and(hold, request_b)
* A request disarms it in three stages, where the PMOS gate takes five. Small inputs keep
* request_b, which also starts the NMOS drive, fast.
xdamp_b_n1 damp_b hold damp_b_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xdamp_b_n2 damp_b_1 request_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xdamp_b_p1 damp_b hold vin vin sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
xdamp_b_p2 damp_b request_b vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15
xdamp_n damp damp_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xdamp_p damp damp_b vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.15

* shutdown hold, done = and(en_b, hold)
xdone_b_n1 done_b en_b done_b_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xdone_b_n2 done_b_1 hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xdone_b_p1 done_b en_b vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15
xdone_b_p2 done_b hold vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15

* The timer charges through 505 kohm into 1 pF and crosses half supply 0.35 us after done.
* It is discharged directly, not through the resistor, so a new enable restarts it at once.
xcharge timer_top done_b vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15
xtimer_r1 timer_top timer_1 vss sky130_fd_pr__res_high_po w=0.35 l=136
xtimer_r2 timer_1 timer_2 vss sky130_fd_pr__res_high_po w=0.35 l=136
xtimer_r3 timer_2 timer_3 vss sky130_fd_pr__res_high_po w=0.35 l=136
xtimer_r4 timer_3 timer vss sky130_fd_pr__res_high_po w=0.35 l=136
xtimer_c timer vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xdischarge timer done_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15

* long inverter limits the crossbar current on the slow ramp
xexpired_b_n expired_b timer vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1
xexpired_b_p expired_b timer vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=1
xexpired_n expired expired_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xexpired_p expired expired_b vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15

* active = nand(expired, en_b)
xactive_n1 active expired active_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xactive_n2 active_1 en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xactive_p1 active expired vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15
xactive_p2 active en_b vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends natrail_driver
