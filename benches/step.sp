natrail load step 0 to 15 mA and back
.param range_sel=0 trim_code=8 cext=20p
.include board.sp
.include inductor.sp
.include ../cells/natrail.sp

xdut vin_die vss_die pgnd_die vout sw vref iref en range trim0 trim1 trim2 trim3 natrail

ven en_source 0 {vdd}
* 100 ns edges, up at 1 us and back at 5 us once the inductor carries the load
iload vout vss_die pwl(0 0 1u 0 1.1u 15m 5u 15m 5.1u 0)

.ic v(xdut.xcore.stage)={vdd} v(xdut.xdriver.hold)={vdd} v(xdut.xdriver.hold_b)=0

.control
set num_threads=1
* Every node is kept at the solver's own points, so that the ratings read each device's terminals
* between the grid's samples. The figures read the same vectors on the 0.5 ns grid.
save all @iload[current]
tran 0.5n 8u
rusage time
write ratings.raw
set wr_singlescale
set wr_vecnames
let output = v(vout) - v(vss_die)
linearize output v(sw) @iload[current]
wrdata waves.txt output v(sw) @iload[current]
.endc
.end
