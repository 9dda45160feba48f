natrail sensing chain delay
.param range_sel=0 trim_code=8 cext=20p
.include board.sp
.include linear.sp
xota vin_die vss_die vref fb ota_out pbias natrail_ota

* the linear current rises at 23 mA/us through the upper edge and falls at 15 mA/us through the lower edge
iload vout vss_die pwl(0 {1.2m*(1-0.5*range_sel)} 1u {1.2m*(1-0.5*range_sel)} 1.1u {3.5m*(1-0.5*range_sel)} 1.5u {3.5m*(1-0.5*range_sel)} 1.7u 0 3u 0)
.ic v(xcore.stage)={vdd} v(xcore.sense)={vdd}

.control
set num_threads=1
save v(cmp) v(vin_die) v(range_source) i(vlinear)
tran 0.2n 3u
rusage time
let linear = i(vlinear)
* the range pin's own source tells the deck which window it runs
let narrow = 1 - 0.5*v(range_source)[0]/v(vin_die)[0]
let upper_edge = 2m*narrow
let lower_edge = 0.5m*narrow
let half_supply = 0.5*v(vin_die)[0]
meas tran up_crossing when linear=upper_edge rise=1
meas tran up_decision when v(cmp)=half_supply rise=1
meas tran down_crossing when linear=lower_edge fall=1
meas tran down_decision when v(cmp)=half_supply fall=1
let delay_up_ns = 1e9*(up_decision - up_crossing)
let delay_down_ns = 1e9*(down_decision - down_crossing)
print delay_up_ns delay_down_ns
.endc
.end
