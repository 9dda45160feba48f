* one finger of each power switch and one buffer unit, for tools/size_switch.py
* Each finger has 0.29 um of diffusion beside the gate. The kit's mvdiff rules give the same as
* for the 1.8 V devices, 0.055 um from gate to contact (licon.11), a 0.17 um contact (licon.1)
* and 0.06 um of diffusion beyond it (licon.5c).
.param width=5 length=0.5 diffusion=0.29 diode=0.8
.param area={width*diffusion} perimeter={2*(width+diffusion)}

vin vin 0 {supply}

* on-resistance at 50 mV, as the model bench measures the switches
vresistance_n resistance_n 0 50m
xresistance_n resistance_n vin 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={width} l={length} ad={area} as={area} pd={perimeter} ps={perimeter}
vresistance_p vin resistance_p 50m
xresistance_p resistance_p 0 vin vin sky130_fd_pr__pfet_g5v0d10v5 w={width} l={length} ad={area} as={area} pd={perimeter} ps={perimeter}

* gate charge with the drain at the source
vgate_n gate_n 0 pwl(0 0 1n 0 11n {supply})
xgate_n 0 gate_n 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={width} l={length} ad={area} as={area} pd={perimeter} ps={perimeter}
vgate_p gate_p 0 pwl(0 {supply} 1n {supply} 11n 0)
xgate_p vin gate_p vin vin sky130_fd_pr__pfet_g5v0d10v5 w={width} l={length} ad={area} as={area} pd={perimeter} ps={perimeter}

* Gate charge over a switching edge. Both switches turn on with sw held at -0.8 V by the body
* diode, and the PMOS then carries sw to vin. The charge depends only on the end states.
vedge_n edge_n 0 pwl(0 0 1n 0 11n {supply})
vedge_n_drain edge_n_drain 0 pwl(0 {-diode} 11n {-diode} 21n 0)
xedge_n edge_n_drain edge_n 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={width} l={length} ad={area} as={area} pd={perimeter} ps={perimeter}
vedge_p edge_p 0 pwl(0 {supply} 1n {supply} 11n 0)
vedge_p_drain edge_p_drain 0 pwl(0 {-diode} 11n {-diode} 21n {supply})
xedge_p edge_p_drain edge_p vin vin sky130_fd_pr__pfet_g5v0d10v5 w={width} l={length} ad={area} as={area} pd={perimeter} ps={perimeter}

* sw charge from 0 to the supply with both switches off, with and without the drain diffusion
vsw sw 0 pwl(0 0 1n 0 11n {supply})
vdrain_n sw drain_n 0
xdrain_n drain_n 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={width} l={length} ad={area} as={area} pd={perimeter} ps={perimeter}
vdrain_p sw drain_p 0
xdrain_p drain_p vin vin vin sky130_fd_pr__pfet_g5v0d10v5 w={width} l={length} ad={area} as={area} pd={perimeter} ps={perimeter}
voverlap_n sw overlap_n 0
xoverlap_n overlap_n 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={width} l={length}
voverlap_p sw overlap_p 0
xoverlap_p overlap_p vin vin vin sky130_fd_pr__pfet_g5v0d10v5 w={width} l={length}

* buffer unit, an unloaded 1.8 V inverter
vunit unit 0 pwl(0 0 1n 0 11n {supply})
xunit_n unit_out unit 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xunit_p unit_out unit vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.15

.control
set num_threads=1
op
let supply = v(vin)
let on_resistance_n = 50m / abs(i(vresistance_n))
let on_resistance_p = 50m / abs(i(vresistance_p))
let finger = @m.xresistance_n.msky130_fd_pr__nfet_g5v0d10v5[w]
let finger_length = @m.xresistance_n.msky130_fd_pr__nfet_g5v0d10v5[l]
let drain_area = @m.xresistance_n.msky130_fd_pr__nfet_g5v0d10v5[ad]
let drain_perimeter = @m.xresistance_n.msky130_fd_pr__nfet_g5v0d10v5[pd]
print supply on_resistance_n on_resistance_p finger finger_length drain_area drain_perimeter
tran 10p 21n
meas tran gate_charge_n integ i(vgate_n) from=0 to=21n
meas tran gate_charge_p integ i(vgate_p) from=0 to=21n
meas tran edge_charge_n integ i(vedge_n) from=0 to=21n
meas tran edge_charge_p integ i(vedge_p) from=0 to=21n
meas tran drain_charge_n integ i(vdrain_n) from=0 to=21n
meas tran drain_charge_p integ i(vdrain_p) from=0 to=21n
meas tran overlap_charge_n integ i(voverlap_n) from=0 to=21n
meas tran overlap_charge_p integ i(voverlap_p) from=0 to=21n
meas tran unit_charge integ i(vunit) from=0 to=21n
.endc
