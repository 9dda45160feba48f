natrail whole circuit at 15 mA
.param range_sel=0 trim_code=8 iload=15m cext=20p substrate_ohm=500
.include board.sp
.include inductor.sp
.include ../cells/natrail.sp

* substrate_ohm is the netlist's own default, so that make substrate can set another
xdut vin_die vss_die pgnd_die vout sw vref iref en range trim0 trim1 trim2 trim3 natrail substrate={substrate_ohm}

ven en_source 0 {vdd}
iload vout vss_die {iload}

* comparator and zero-current latch start low
.ic v(xdut.xcore.stage)={vdd} v(xdut.xdriver.hold)={vdd} v(xdut.xdriver.hold_b)=0

.control
set num_threads=1
* Every node is kept at the solver's own points, so that the ratings read each device's terminals
* between the grid's samples. The figures read the same vectors on the 0.5 ns grid.
save all @iload[current]
tran 0.5n 8u
rusage time
write ratings.raw
* the output as the load sees it, against the die's analog ground
let output = v(vout) - v(vss_die)
let supply = v(board)
meas tran vout_mean_v avg output from=5u to=8u
linearize output v(sw) supply i(lbond_vin) i(linductor) @iload[current] v(xdut.cmp)
set wr_singlescale
set wr_vecnames
wrdata waves.txt output v(sw) supply i(lbond_vin) i(linductor) @iload[current] v(xdut.cmp)
.endc
.end
