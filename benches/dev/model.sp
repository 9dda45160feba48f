natrail behavioural model in the whole-circuit set-up
.param vdd=1.8 range_sel=0 trim_code=8 iload=15m cext=20p
.include ../board.sp
.include ../inductor.sp

* an OSDI instance's name starts with n, and pre_osdi loads the model before the netlist is read
nmodel vin_die vss_die pgnd_die vout sw vref iref en range trim0 trim1 trim2 trim3 natrail
.model natrail natrail_model

ven en_source 0 {vdd}
iload vout vss_die {iload}

.options method=gear
.control
pre_osdi ../../build/model/natrail.osdi
set num_threads=1
save v(vout) v(sw) v(vin) i(linductor) @iload[current]
tran 0.5n 8u
rusage time
meas tran vout_mean_v avg v(vout) from=5u to=8u
let half_supply = 0.5*v(vin)[0]
meas tran first_edge when v(sw)=half_supply rise=1 td=5u
meas tran last_edge when v(sw)=half_supply rise=7 td=5u
let fsw_mhz = 6e-6/(last_edge - first_edge)
let linear = @iload[current] - i(linductor)
meas tran linear_peak_a max linear from=5u to=8u
meas tran linear_valley_a min linear from=5u to=8u
print fsw_mhz vout_mean_v linear_peak_a linear_valley_a
.endc
.end
