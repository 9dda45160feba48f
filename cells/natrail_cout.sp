.subckt natrail_cout vout vss

* 20 pF keeps the zero-load output pole above 3.5 times the crossover
* two groups of ten 22 um plates, about 1 pF each
xplate0 vout vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=10
xplate1 vout vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=10
.ends natrail_cout
