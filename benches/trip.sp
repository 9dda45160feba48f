natrail comparator trip points
.param range_sel=0 trim_code=8 cext=0
.include board.sp

* the linear stage alone, its load swept slowly up and back
xbias vin_die 0 iref active range pbias nbias icmp ready natrail_bias
xota vin_die 0 vref fb ota_out pbias natrail_ota
xlshift vin_die 0 ota_out gn gp pbias nbias active natrail_lshift
* the switches rest, so pmos_on is low
xcore vin_die 0 gn gp vout pbias nbias icmp cmp 0 natrail_core
xdivider vin_die 0 vout fb trim0 trim1 trim2 trim3 natrail_divider
xcout vout 0 natrail_cout
vactive active 0 {vdd}
ven en_source 0 {vdd}
ccmp_load cmp 0 20f

* 0.05 mA/us moves a trip by under 1% of the 0.25 mA window edge for a chain delay of 50 ns
iload vout 0 pwl(0 -0.3m 2u -0.3m 62u 2.7m 122u -0.3m)
.ic v(xcore.stage)={vdd}

.option interp
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(cmp) v(vin_die) @m.xcore.xhigh.msky130_fd_pr__nfet_03v3_nvt[id] @m.xcore.xlow.msky130_fd_pr__pfet_01v8_lvt[id]
tran 5n 122u
rusage time
* ngspice gives both drain currents as magnitudes, so the linear-stage current is their difference
let sensed_current = @m.xcore.xhigh.msky130_fd_pr__nfet_03v3_nvt[id] - @m.xcore.xlow.msky130_fd_pr__pfet_01v8_lvt[id]
let output_state = v(cmp)/v(vin_die)
wrdata trip.txt sensed_current output_state
.endc
.end
