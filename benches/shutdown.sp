natrail shutdown under load
.param range_sel=0 trim_code=8 cext=20p shutdown_case=0
.include board.sp
.include inductor.sp
.include ../cells/natrail.sp

xdut vin_die vss_die pgnd_die vout sw vref iref en range trim0 trim1 trim2 trim3 natrail

* case 0 opens en at 15 mA. Case 1 steps the load back to zero at 5 us and opens en 0.2 us later,
* with most of the load current still in the inductor.
ven en_source 0 pwl(0 {vdd} {5u + 0.2u*shutdown_case} {vdd} {5.001u + 0.2u*shutdown_case} 0)
bload vout vss_die i=15m*min(max(v(vout,vss_die),0)/0.9,1)*min(max((15.1u - 10u*shutdown_case - time)/100n,0),1)

.ic v(xdut.xcore.stage)={vdd} v(xdut.xdriver.hold)={vdd} v(xdut.xdriver.hold_b)=0

.control
set num_threads=1
* Every node is kept at the solver's own points, so that the ratings read each device's terminals
* between the grid's samples. The figures read the same vectors on the 0.5 ns grid.
save all
tran 0.5n 8u
rusage time
write ratings.raw
let output = v(vout) - v(vss_die)
meas tran vout_max_v max output from=4.5u to=8u
meas tran vout_min_v min output from=4.5u to=6u
meas tran sw_max_v max v(sw) from=4.5u to=8u
meas tran sw_min_v min v(sw) from=4.5u to=8u
meas tran inductor_at_en_a find i(linductor) when v(en)=0.9 fall=1
meas tran active_off_s when v(xdut.active)=0.9 fall=1
linearize output v(sw) v(en) i(linductor) v(xdut.active)
set wr_singlescale
set wr_vecnames
wrdata waves.txt output v(sw) v(en) i(linductor) v(xdut.active)
.endc
.end
