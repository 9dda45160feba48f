.subckt natrail_softstart vin vss vref ready reference output

* ready inverter
xinvert_n ready_b ready vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvert_p ready_b ready vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* pass switch
* The ramp waits for ready, not active. Released with active, it had reached 0.24 V when the OTA
* woke about 0.6 us later, and the saturated OTA took vout about 0.45 V past the ramp.
* The switch opens while ready is low, so the vref pin carries no current into the reset. Its body
* effect leaves an nfet only 40 mV of overdrive at ss, 1.65 V and -40 C, but its 28 kohm there is
* lost in the ramp resistor's, and it carries no current once the ramp has settled.
xpass vref ready ramp_top vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ramp resistor, about 505 kohm
* With the capacitor and the OTA's input the ramp's time constant is 0.59 to 0.83 us over the
* corners, so the mean output settles 3.2 to 4.3 us after enable.
xramp_r1 ramp_top ramp_1 vss sky130_fd_pr__res_high_po w=0.35 l=136
xramp_r2 ramp_1 ramp_2 vss sky130_fd_pr__res_high_po w=0.35 l=136
xramp_r3 ramp_2 ramp_3 vss sky130_fd_pr__res_high_po w=0.35 l=136
xramp_r4 ramp_3 reference vss sky130_fd_pr__res_high_po w=0.35 l=136

* ramp capacitor, about 1 pF
xramp_c reference vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* reset
* The long gate keeps the switch's leakage at 105 C, times the ramp resistor, to a few microvolts.
xreset reference ready_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output hold
* The OTA's second stage and the level shifter wake before its first stage, and without this the
* output rose to 0.8 V before ready and fell back before the ramp. Holding the OTA's output at vss
* until ready keeps the native array near off, so vout only rises with the ramp.
xhold output ready_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends natrail_softstart
