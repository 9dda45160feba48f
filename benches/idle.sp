natrail input current at zero load
.param range_sel=0 trim_code=8 iload=0 cext=20p
.include board.sp
.include inductor.sp
.include ../cells/natrail.sp

xdut vin_die vss_die pgnd_die vout sw vref iref en range trim0 trim1 trim2 trim3 natrail

ven en_source 0 {vdd}
iload vout vss_die {iload}

.ic v(xdut.xcore.stage)={vdd} v(xdut.xdriver.hold)={vdd} v(xdut.xdriver.hold_b)=0

.option interp
.control
set num_threads=1
save v(vout) v(vss_die) i(lbond_vin)
tran 0.5n 3u
rusage time
meas tran iin_avg avg i(lbond_vin) from=2u to=3u
let iin_ma = 1e3*iin_avg
print iin_ma
.endc
.end
