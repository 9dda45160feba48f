power switch gate buffers at tt
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param supply=1.8
* fingers as in switch_finger.sp
.param width=5 length=0.5 diffusion=0.29
.param area={width*diffusion} perimeter={2*(width+diffusion)}
* sizes, replaced by those that tools/size_switch.py passes
.param pmos_fingers=1848 nmos_fingers=400 miller=2.8p
.param pg_1=4 pg_2=13 pg_3=48 pg_up=100 pg_down=12
.param ng_1=4 ng_2=14 ng_up=25 ng_down=7

vin vin 0 {supply}

* the driver's nand gates, as unit inverters
vinput input 0 pulse(0 {supply} 2n 0.1n 0.1n 25n 50n)
xpg_drive_n pg_drive input 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xpg_drive_p pg_drive input vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.15
xng_drive_n ng_drive input 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xng_drive_p ng_drive input vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.15

* pg buffer, three 1.8 V stages and a 5 V one
* vss and pgnd are both node 0 here.
xpg_1n pg_1 pg_drive 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 m={pg_1}
xpg_1p pg_1 pg_drive vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.15 m={pg_1}
xpg_2n pg_2 pg_1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 m={pg_2}
xpg_2p pg_2 pg_1 vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.15 m={pg_2}
xpg_3n pg_3 pg_2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 m={pg_3}
xpg_3p pg_3 pg_2 vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.15 m={pg_3}
xpg_4n pg pg_3 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={width} l={length} m={pg_down} ad={area} as={area} pd={perimeter} ps={perimeter}
xpg_4p pg pg_3 vin vin sky130_fd_pr__pfet_g5v0d10v5 w={width} l={length} m={pg_up} ad={area} as={area} pd={perimeter} ps={perimeter}

* ng buffer, two 1.8 V stages and a 5 V one
xng_1n ng_1 ng_drive 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 m={ng_1}
xng_1p ng_1 ng_drive vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.15 m={ng_1}
xng_2n ng_2 ng_1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 m={ng_2}
xng_2p ng_2 ng_1 vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.15 m={ng_2}
xng_3n ng ng_2 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={width} l={length} m={ng_down} ad={area} as={area} pd={perimeter} ps={perimeter}
xng_3p ng ng_2 vin vin sky130_fd_pr__pfet_g5v0d10v5 w={width} l={length} m={ng_up} ad={area} as={area} pd={perimeter} ps={perimeter}

* The switches hold their drains at the source. The PMOS's extra charge over the sw swing is a
* plain capacitor, so that both pg edges carry the switching edge's whole charge.
xhigh vin pg vin vin sky130_fd_pr__pfet_g5v0d10v5 w={width} l={length} m={pmos_fingers} ad={area} as={area} pd={perimeter} ps={perimeter}
cmiller pg 0 {miller}
xlow 0 ng 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={width} l={length} m={nmos_fingers} ad={area} as={area} pd={perimeter} ps={perimeter}

.control
set num_threads=1
* tools/size_switch.py passes its sizes with -D
if $?pmos_fingers
  alterparam pmos_fingers=$pmos_fingers
  alterparam nmos_fingers=$nmos_fingers
  alterparam miller=$miller
  alterparam pg_1=$pg_1
  alterparam pg_2=$pg_2
  alterparam pg_3=$pg_3
  alterparam pg_up=$pg_up
  alterparam pg_down=$pg_down
  alterparam ng_1=$ng_1
  alterparam ng_2=$ng_2
  alterparam ng_up=$ng_up
  alterparam ng_down=$ng_down
  reset
end
tran 10p 50n
let low = 0.1*v(vin)[0]
let half = 0.5*v(vin)[0]
let high = 0.9*v(vin)[0]

* edges from 10 to 90%, then delays from the input's half swing
meas tran pg_fall trig v(pg) val=$&high fall=1 targ v(pg) val=$&low fall=1
meas tran pg_rise trig v(pg) val=$&low rise=1 targ v(pg) val=$&high rise=1
meas tran ng_rise trig v(ng) val=$&low rise=1 targ v(ng) val=$&high rise=1
meas tran ng_fall trig v(ng) val=$&high fall=1 targ v(ng) val=$&low fall=1
meas tran pg_fall_delay trig v(input) val=$&half rise=1 targ v(pg) val=$&half fall=1
meas tran pg_rise_delay trig v(input) val=$&half fall=1 targ v(pg) val=$&half rise=1
meas tran ng_rise_delay trig v(input) val=$&half rise=1 targ v(ng) val=$&half rise=1
meas tran ng_fall_delay trig v(input) val=$&half fall=1 targ v(ng) val=$&half fall=1
.endc
.end
