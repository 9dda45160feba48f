switch stage bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/natrail_power.sp
.include ../../cells/natrail_zcd.sp
.include ../../cells/natrail_driver.sp
.temp 27
.param supply=1.8

vin vin 0 {supply}

* bias units at 5 uA
xpbias pbias pbias vin vin sky130_fd_pr__pfet_01v8 w=8 l=2
ipbias pbias 0 5u
xnbias nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=3 l=2
inbias vin nbias 5u

* en falls at 3 us with the PMOS on and rises again at 4 us, ready rises at 40 ns
ven en_source 0 pwl(0 {supply} 3000n {supply} 3001n 0 4000n 0 4001n {supply})
ren en_source en 1k
vready ready_source 0 pwl(0 0 40n 0 41n {supply})
rready ready_source ready 1k

* long on-time to about 11 mA, four 100/64 ns cycles, a long off-time for the detector,
* then a second on-time that en interrupts
vcmp cmp_source 0 pwl(0 0 20n 0 21n {supply} 820n {supply} 821n 0
+ 884n 0 885n {supply} 985n {supply} 986n 0
+ 1048n 0 1049n {supply} 1149n {supply} 1150n 0
+ 1212n 0 1213n {supply} 1313n {supply} 1314n 0
+ 1376n 0 1377n {supply} 1477n {supply} 1478n 0
+ 2300n 0 2301n {supply} 3200n {supply} 3201n 0)
rcmp cmp_source cmp 1k

xdriver vin 0 0 en ready cmp zero pg ng ng_off active pmos_on damp natrail_driver
xpower vin 0 0 sw pg ng vout damp natrail_power
vzcd_supply vin zcd_supply 0
xzcd zcd_supply 0 sw ng ng_off pbias nbias active zero natrail_zcd

* off-chip inductor and a held output
lind sw_board inductor_end 47u
lbond sw sw_board 1n
cpad sw_board 0 2p
rind inductor_end vout 3
cout vout 0 20p
rhold vout hold_source 0.5
vhold hold_source 0 1.1

* on-resistance copies carrying 10 mA with full gate drive
xron_high vin 0 ron_high 0 0 vout 0 natrail_power
iron_high ron_high 0 10m
xron_low vin 0 ron_low vin vin vout 0 natrail_power
iron_low 0 ron_low 10m

.ic v(xdriver.hold)=1.8 v(xdriver.hold_b)=0

.control
set num_threads=1
save v(sw) v(pg) v(ng) v(cmp) v(en) v(zero) v(active) lind#branch v(xdriver.hold) v(vin) v(ron_high) v(ron_low) vzcd_supply#branch v(damp) v(xpower.damp_2) v(xpower.damp_1) v(xpower.close_b) i(vhold)
tran 0.1n 4100n
let half = v(vin)[0] / 2
let ron_pmos = (v(vin) - v(ron_high)) / 10m
let ron_nmos = v(ron_low) / 10m
meas tran ron_high find ron_pmos at=100n
meas tran ron_low find ron_nmos at=100n

* first PMOS-on waits for ready
meas tran pg_first when v(pg)=half fall=1
* dead times and delay on the second 100/64 cycle
meas tran ng_fall when v(ng)=half fall=1 td=1040n
meas tran pg_fall when v(pg)=half fall=1 td=1040n
meas tran cmp_rise when v(cmp)=half rise=1 td=1040n
meas tran pg_rise when v(pg)=half rise=1 td=1140n
meas tran ng_rise when v(ng)=half rise=1 td=1140n
meas tran cmp_fall when v(cmp)=half fall=1 td=1140n
let dead_on = pg_fall - ng_fall
let dead_off = ng_rise - pg_rise
let delay_cmp_pg = pg_fall - cmp_rise
let delay_cmp_pg_off = pg_rise - cmp_fall
print dead_on dead_off delay_cmp_pg delay_cmp_pg_off

* detector after the long off-time
meas tran zero_time when v(zero)=half rise=1 td=1500n
meas tran trip_current find lind#branch when v(zero)=half rise=1 td=1500n
let check_start = zero_time + 5n
meas tran ng_after_trip max v(ng) from=$&check_start to=2290n
meas tran current_after_trip max lind#branch from=2200n to=2290n
meas tran cmp_rise_idle when v(cmp)=half rise=1 td=2290n
meas tran pg_fall_idle when v(pg)=half fall=1 td=2290n
let delay_cmp_pg_idle = pg_fall_idle - cmp_rise_idle
print delay_cmp_pg_idle

* shutdown from about 10 mA
meas tran en_fall when v(en)=half fall=1 td=2900n
meas tran current_at_en find lind#branch when v(en)=half fall=1 td=2900n
meas tran pg_open when v(pg)=half rise=1 td=2900n
meas tran ng_close when v(ng)=half rise=1 td=2900n
meas tran shutdown_trip when v(zero)=half rise=1 td=2900n
meas tran shutdown_current find lind#branch when v(zero)=half rise=1 td=2900n
meas tran hold_set when v(xdriver.hold)=half rise=1 td=2900n
meas tran ng_open when v(ng)=half fall=1 td=2900n
meas tran active_fall when v(active)=half fall=1 td=2900n
meas tran en_rise when v(en)=half rise=1 td=3900n
meas tran active_rise when v(active)=half rise=1 td=3900n
let pg_open_delay = pg_open - en_fall
let active_hold = active_fall - hold_set
let active_rise_delay = active_rise - en_rise
print pg_open_delay active_hold active_rise_delay

meas tran sw_min min v(sw) from=10n to=4100n
meas tran sw_max max v(sw) from=10n to=4100n
meas tran detector_current avg vzcd_supply#branch from=1000n to=2290n
wrdata ../../build/dev/switch/switch_tt.txt v(sw) v(pg) v(ng) v(cmp) v(zero) v(damp) lind#branch v(xpower.damp_2) v(xpower.damp_1) v(xpower.close_b) i(vhold)
.endc
.end
