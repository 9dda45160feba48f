natrail_ota development bench

* corner
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param supply=1.8

.include ../../cells/natrail_ota.sp

vsupply vin 0 {supply}

* pbias from an ideal 5 uA into one unit diode
ibias pbias 0 5u
xbias pbias pbias vin vin sky130_fd_pr__pfet_01v8 w=8 l=2

* inputs at vref
* The loop is closed at dc only, through a 1 GH choke, and holds out at vtarget with both inputs
* near 0.6 V, so the ac run is open loop at each output level.
vref inp 0 dc 0.6 ac 1
vtarget target 0 0.6
efeedback feedback 0 vol='v(out) - v(target) + 0.6'
lfeedback feedback inn 1g
cfeedback inn 0 1

xota vin 0 inp inn out pbias natrail_ota
* level shifter input
cload out 0 1p

.control
set num_threads=1
save v(vin) v(out) v(inn) i(vsupply) v(xota.tail) v(xota.first) v(xota.mirror)
op
let supply_current = -i(vsupply) - 5u
let pair_vsd = v(xota.tail) - v(xota.first)
let pair_vdsat = -@m.xota.xinp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let tail_vsd = v(vin) - v(xota.tail)
let tail_vdsat = -@m.xota.xtail.msky130_fd_pr__pfet_01v8[vdsat]
print supply_current pair_vsd pair_vdsat tail_vsd tail_vdsat v(xota.first)
let high = v(vin) - 0.3
set swing_high = $&high

ac dec 40 1k 2g
let gain = db(v(out))
let phase = 180/pi*cph(v(out))
meas ac dc_gain find gain at=1k
meas ac unity_gain when gain=0
meas ac phase_unity find phase when gain=0
meas ac phase_25meg find phase at=25meg
let phase_margin = 180 + phase_unity
let second_pole = 25e6/tan(pi/180*(-90 - phase_25meg))
print phase_margin second_pole

* gain at the ends of the output swing
alter vtarget dc=0.3
ac dec 10 1k 10k
meas ac gain_low find vdb(out) at=1k
alter vtarget dc=$swing_high
ac dec 10 1k 10k
meas ac gain_high find vdb(out) at=1k
.endc
.end
