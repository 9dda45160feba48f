natrail start-up from enable
.param range_sel=0 trim_code=8 iload=15m cext=20p
.include board.sp
.include inductor.sp
.include ../cells/natrail.sp

xdut vin_die vss_die pgnd_die vout sw vref iref en range trim0 trim1 trim2 trim3 natrail

ven en_source 0 pwl(0 0 0.5u 0 0.501u {vdd})
* the load draws its current only once the rail is up, as a powered circuit does
bload vout vss_die i={iload}*min(max(v(vout,vss_die),0)/0.9,1)

.ic v(xdut.xcore.stage)={vdd} v(xdut.xdriver.hold)={vdd} v(xdut.xdriver.hold_b)=0

.option interp
.control
set num_threads=1
save v(vout) v(en) v(xdut.ready) v(xdut.pg)
tran 0.5n 10u
rusage time
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(vout) v(en) v(xdut.ready) v(xdut.pg)
.endc
.end
