.subckt natrail_power vin vss sw pg ng
* 464 fingers give 1.75 ohm at ss, -40 C, VSG = 1.65 V
xhigh sw pg vin vin sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=464 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 86 fingers give 1.75 ohm at ss, -40 C, VGS = 1.65 V. The NMOS is kept near 2 ohm, not
* smaller, because the detector resolves its sw voltage in millivolts.
xlow sw ng vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=86 ad=1.45 as=1.45 pd=10.58 ps=10.58
* local supply decoupling
* The PMOS draws up to 20 mA in 1 ns edges through the vin bond wire. Without 100 pF here the supply
* bounce reaches the linear stage's drains and bias and puts 70 mV spikes on vout.
xdecouple vin vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 mult=100 m=100

* decoupling damper
* 100 pF alone rings with 1 nH of bond wire near 500 MHz at 0.1 V. 300 pF through 2 ohm, close to
* that ring's own impedance, damps it and takes about 9 mV off the ripple at ff_hot.
xdamper damper vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 mult=300 m=300
xdamping vin damper sky130_fd_pr__res_generic_po w=24 l=1
.ends natrail_power
