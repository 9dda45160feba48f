natrail disabled rail
.param range_sel=0 trim_code=8 cext=20p disable_case=0
.include board.sp
.include inductor.sp
.include ../cells/natrail.sp

xdut vin_die vss_die pgnd_die vout sw vref iref en range trim0 trim1 trim2 trim3 natrail

ven en_source 0 0

* case 1 shorts vout to vss on the die, case 2 leaves 15 mA at 1.1 V of resistive load on the rail
vload vout load 0
rshort load vss_die {disable_case == 1 ? 1m : 1e12}
rload load vss_die {disable_case == 2 ? 1.1/15m : 1e12}

.ic v(xdut.xcore.stage)={vdd} v(xdut.xdriver.hold)={vdd} v(xdut.xdriver.hold_b)=0

.option interp
.control
set num_threads=1
save v(vout) v(vss_die) i(lbond_vin) i(vload) v(xdut.active)
tran 10n 2u
rusage time
let output = v(vout) - v(vss_die)
meas tran vout_v avg output from=1u to=2u
meas tran vout_early_v avg output from=0 to=1u
meas tran iin_avg avg i(lbond_vin) from=1u to=2u
meas tran iload_avg avg i(vload) from=1u to=2u
let iin_ua = 1e6*iin_avg
let iload_ua = 1e6*iload_avg
let vout_drift_mv = 1e3*(vout_v - vout_early_v)
print iin_ua iload_ua vout_drift_mv
set wr_singlescale
set wr_vecnames
wrdata waves.txt output i(lbond_vin) i(vload) v(xdut.active)
.endc
.end
