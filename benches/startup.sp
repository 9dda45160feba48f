natrail start-up from enable
.param range_sel=0 trim_code=8 iload=15m cext=20p startup_case=0
.include board.sp
.include inductor.sp
.include ../cells/natrail.sp

xdut vin_die vss_die pgnd_die vout sw vref iref en range trim0 trim1 trim2 trim3 natrail

* enable
* Case 0 enables once at 0.5 us. Case 1 starts enabled and regulating, as the whole-circuit bench
* does, disables at 2 us and enables again at 3.5 us, about 0.7 us after active has fallen.
.param en_start={startup_case*vdd}
.param en_fall={0.25u+startup_case*1.75u}
.param en_rise={0.5u+startup_case*3u}
ven en_source 0 pwl(0 {en_start} {en_fall} {en_start} {en_fall+1n} 0 {en_rise} 0 {en_rise+1n} {vdd})

* the load draws its current only once the rail is up, as a powered circuit does
bload vout vss_die i={iload}*min(max(v(vout,vss_die),0)/0.9,1)

.ic v(xdut.xcore.stage)={vdd} v(xdut.xdriver.hold)={vdd} v(xdut.xdriver.hold_b)=0

.control
set num_threads=1
* Every node is kept at the solver's own points, so that the ratings read each device's terminals
* between the grid's samples. The figures read the same vectors on the 0.5 ns grid.
save all
tran 0.5n 10u
rusage time
write ratings.raw
set wr_singlescale
set wr_vecnames
let output = v(vout) - v(vss_die)
linearize output v(en) v(xdut.ready) v(xdut.pg) v(xdut.active) v(xdut.reference)
wrdata waves.txt output v(en) v(xdut.ready) v(xdut.pg) v(xdut.active) v(xdut.reference)
.endc
.end
