.subckt natrail_cout vout vss

* 10 pF on chip leaves room for 20 pF of pad, board and load capacitance within the phase margin
* two groups of five 22 um plates, about 1 pF each
xplate0 vout vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 mult=5 m=5
xplate1 vout vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 mult=5 m=5
.ends natrail_cout
