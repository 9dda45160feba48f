natrail core trip points and chain delay
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/natrail_core.sp

.param supply=1.8
.param reference=10u
.param gap=0.3
.param ramp_start=0 ramp_stop=0
.param step_a=0 step_b=0 step_c=0 step_d=0
.temp 27

vsupply vin 0 {supply}
vhalf half 0 {supply/2}
vbiassupply vinb 0 {supply}

* vout held through 1 ohm
vhold hold 0 1.1
rhold hold vout 1

* bias diodes fed by ideal 5 uA
ipbias pbias 0 5u
xpbias pbias pbias vinb vinb sky130_fd_pr__pfet_01v8 w=8 l=2
inbias vinb nbias 5u
xnbias nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=3 l=2

* reference leg, twice the window edge's replica current, as z is a copy of two
ireference icmp 0 {reference}

* gate drive as a slow ramp plus steps, gp a fixed gap below gn
* A gap of 0.3 V gives about 0.16 mA of class-AB quiescent at tt, close to what
* the level shifter sets. It gives 0.3 uA at ss -40 C and 4.3 mA at ff 105 C,
* so corner runs of this deck do not have the real quiescent.
vramp ramp 0 pwl(0 {ramp_start} 1u {ramp_start} 21u {ramp_stop} 41u {ramp_start})
vstep gatesource ramp pwl(0 {step_a} 1u {step_a} 1.0001u {step_b} 2u {step_b} 2.0001u {step_c} 3u {step_c} 3.0001u {step_d})
egp gpsource 0 vol='v(gatesource)-gap'
rgn gatesource gn 10
rgp gpsource gp 10

xcore vin 0 gn gp vout pbias nbias icmp cmp 0 0 vin natrail_core

* comparator starts low
.ic v(xcore.sense)={supply} v(xcore.stage)={supply} v(cmp)=0

.control
set num_threads=1
save v(gatesource) v(cmp) v(half) i(vsupply) @m.xcore.xhigh.msky130_fd_pr__nfet_03v3_nvt[id] @m.xcore.xlow.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xreplicahigh.msky130_fd_pr__nfet_03v3_nvt[id]

* gate voltages for chosen linear-stage currents
dc vramp 0.9 1.8 0.002
let ilin = @m.xcore.xhigh.msky130_fd_pr__nfet_03v3_nvt[id] - @m.xcore.xlow.msky130_fd_pr__pfet_01v8_lvt[id]
meas dc gate_zero find v(gatesource) when ilin=0
meas dc gate_top find v(gatesource) when ilin=3m
meas dc quiescent_primary find @m.xcore.xhigh.msky130_fd_pr__nfet_03v3_nvt[id] when ilin=0
set gate_zero = "$&gate_zero"
set gate_top = "$&gate_top"
set currents = ( 1.5m 2.5m 0.625m 0.375m 0.75m 1.25m 0.3125m 0.1875m )
set gates = ( )
foreach current $currents
  meas dc gate_at find v(gatesource) when ilin=$current
  set gates = ( $gates "$&gate_at" )
end
echo "gate for 0 and 3 mA: $gate_zero $gate_top"
echo "gates for steps: $gates"

foreach range 0 1
  if $range eq 0
    alterparam reference = 10u
    let window_high = 2m
    let window_low = 0.5m
    set step_a = $gates[1]
    set step_b = $gates[2]
    set step_c = $gates[3]
    set step_d = $gates[4]
  else
    alterparam reference = 5u
    let window_high = 1m
    let window_low = 0.25m
    set step_a = $gates[5]
    set step_b = $gates[6]
    set step_c = $gates[7]
    set step_d = $gates[8]
  end
  set window_high = "$&window_high"
  set window_low = "$&window_low"

  * slow two-way ramp
  alterparam ramp_start = $gate_zero
  alterparam ramp_stop = $gate_top
  alterparam step_a = 0
  alterparam step_b = 0
  alterparam step_c = 0
  alterparam step_d = 0
  reset
  save v(gatesource) v(cmp) v(half) i(vsupply) @m.xcore.xhigh.msky130_fd_pr__nfet_03v3_nvt[id] @m.xcore.xlow.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xreplicahigh.msky130_fd_pr__nfet_03v3_nvt[id]
  tran 2n 41u
  let ilin = @m.xcore.xhigh.msky130_fd_pr__nfet_03v3_nvt[id] - @m.xcore.xlow.msky130_fd_pr__pfet_01v8_lvt[id]
  let isupply = -i(vsupply) - @m.xcore.xhigh.msky130_fd_pr__nfet_03v3_nvt[id] - @m.xcore.xreplicahigh.msky130_fd_pr__nfet_03v3_nvt[id]
  meas tran quiescent find isupply at=0.9u
  meas tran time_up when v(cmp)=v(half) rise=1
  meas tran time_down when v(cmp)=v(half) fall=1
  meas tran trip_up find ilin at=time_up
  meas tran trip_down find ilin at=time_down
  let high_ratio = trip_up/$window_high
  let low_ratio = trip_down/$window_low
  echo "range $range ramp"
  print trip_up trip_down high_ratio low_ratio quiescent

  * steps 25% across each trip point
  alterparam ramp_start = 0
  alterparam ramp_stop = 0
  alterparam step_a = $step_a
  alterparam step_b = $step_b
  alterparam step_c = $step_c
  alterparam step_d = $step_d
  reset
  save v(gatesource) v(cmp) v(half) i(vsupply) @m.xcore.xhigh.msky130_fd_pr__nfet_03v3_nvt[id] @m.xcore.xlow.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xreplicahigh.msky130_fd_pr__nfet_03v3_nvt[id]
  tran 10p 4u
  let ilin = @m.xcore.xhigh.msky130_fd_pr__nfet_03v3_nvt[id] - @m.xcore.xlow.msky130_fd_pr__pfet_01v8_lvt[id]
  meas tran current_rise when ilin=$window_high rise=1 from=0.9u
  meas tran output_rise when v(cmp)=v(half) rise=1 from=0.9u
  meas tran current_fall when ilin=$window_low fall=1 from=2.9u
  meas tran output_fall when v(cmp)=v(half) fall=1 from=2.9u
  let delay_up = output_rise - current_rise
  let delay_down = output_fall - current_fall
  echo "range $range steps"
  print delay_up delay_down
end
.endc
.end
