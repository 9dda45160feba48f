natrail comparator trip points
.param range_sel=0 trim_code=8 cext=0
.include board.sp
.include linear.sp
xota vin_die vss_die vref fb ota_out pbias natrail_ota

* load ramp, fast outside 0.4 to 1.6 of each window current
* Through those stretches the ramp moves 0.4% of the window current a microsecond. Near a trip the
* chain's overdrive is small and its delay grows to about 1 us, so each trip reads within about 0.5%
* of the window current of its static value (tt, ss_cold and ff_hot, extracted core). At 0.05 mA/us
* the lower trip of range 1 read 7% low at tt.
* A DC sweep would give the static trips directly, but in the HSPICE compatibility that sign-off sets
* for this kit ngspice solves each point of a DC sweep afresh, and the comparator then takes either
* state inside its hysteresis. The static values above come from a DC sweep run without it.
iload vout vss_die pwl(0 0 2u {0.4m*(2-range_sel)} 302u {1.6m*(2-range_sel)}
+ 304u {0.4m*(2-range_sel)} 604u {0.1m*(2-range_sel)})
.ic v(xcore.stage)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(cmp) v(vin_die) i(vlinear)
* the ramp moves 0.2% of the window current in the longest step
tran 500n 604u
rusage time
let sensed_current = i(vlinear)
let output_state = v(cmp)/v(vin_die)
wrdata trip.txt sensed_current output_state
.endc
.end
