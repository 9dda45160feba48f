natrail comparator trip points
.param range_sel=0 trim_code=8 cext=0
.include board.sp
.include linear.sp
xota vin_die 0 vref fb ota_out pbias natrail_ota

* 0.05 mA/us moves a trip by 1% of the 0.25 mA window edge for each 50 ns of chain delay. The
* extracted chain takes 55 to 80 ns at tt, so the lower trip of range 1 reads up to 1.6% low.
iload vout 0 pwl(0 -0.3m 2u -0.3m 62u 2.7m 122u -0.3m)
.ic v(xcore.stage)={vdd}

.option interp
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(cmp) v(vin_die) i(vlinear)
tran 5n 122u
rusage time
let sensed_current = i(vlinear)
let output_state = v(cmp)/v(vin_die)
wrdata trip.txt sensed_current output_state
.endc
.end
