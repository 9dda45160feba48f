natrail comparator trip points
.param range_sel=0 trim_code=8 cext=0
.include board.sp

* sensing chain with the level shifter and bias, vout held
xbias vin_die 0 iref active range pbias nbias icmp ready natrail_bias
xlshift vin_die 0 drive gn gp pbias nbias active natrail_lshift
xcore vin_die 0 gn gp vout pbias nbias icmp cmp natrail_core
vactive active 0 {vdd}
ven en_source 0 {vdd}
vhold hold 0 1.1
rhold hold vout 0.1
ccmp_load cmp 0 20f
* the level shifter's input stands in for the OTA output, swept through a source impedance
vsweep sweep 0 0.8
rsweep sweep drive 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(cmp) i(vhold) v(vin_die)
dc vsweep 0.70 1.00 0.0002
let linear = -i(vhold)
let state = v(cmp)/v(vin_die)
wrdata trip_up.txt linear state
dc vsweep 1.00 0.70 -0.0002
let linear = -i(vhold)
let state = v(cmp)/v(vin_die)
wrdata trip_down.txt linear state
.endc
.end
