natrail linear loop gain and output impedance
.param iload=0 range_sel=0 trim_code=8 cext=20p
.include board.sp
.include linear.sp
xota vin_die vss_die vref fb_ota ota_out pbias natrail_ota

* loop break closes at dc only
lbreak fb fb_ota 1g
cinject inject fb_ota 1
vinject inject 0 dc 0 ac 1
iload vout vss_die dc {iload} ac 0
* the switching side is left out, so the linear stage carries the whole load
.ic v(xcore.stage)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
ac dec 40 1e4 1e9
let loop_real = real(-v(fb)/v(fb_ota))
let loop_imag = imag(-v(fb)/v(fb_ota))
wrdata loop_heavy.txt loop_real loop_imag
alter cexternal c=0
ac dec 40 1e4 1e9
let loop_real = real(-v(fb)/v(fb_ota))
let loop_imag = imag(-v(fb)/v(fb_ota))
wrdata loop_light.txt loop_real loop_imag
alter vinject ac=0
alter iload ac=1
ac dec 100 1e6 1e8
rusage time
let zout = mag(v(vout) - v(vss_die))
meas ac zout_range0_ohm find zout at=6.1e6
meas ac zout_range1_ohm find zout at=12.2e6
.endc
.end
