natrail whole circuit at 15 mA
.param range_sel=0 trim_code=8 iload=15m cext=20p
.include board.sp
.include inductor.sp
.include ../cells/natrail.sp

xdut vin_die 0 vout sw vref iref en range trim0 trim1 trim2 trim3 natrail

ven en_source 0 {vdd}
iload vout 0 {iload}

* comparator and zero-current latch start low
.ic v(xdut.xcore.stage)={vdd} v(xdut.xdriver.hold)={vdd} v(xdut.xdriver.hold_b)=0

.option interp
.control
set num_threads=1
save v(vout) v(sw) v(vin) i(lbond_vin) i(linductor) @iload[current] v(xdut.cmp)
tran 0.5n 8u
rusage time
meas tran vout_mean_v avg v(vout) from=5u to=8u
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(vout) v(sw) v(vin) i(lbond_vin) i(linductor) @iload[current] v(xdut.cmp)
.endc
.end
