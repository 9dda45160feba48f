natrail_bias development bench

* corner
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param supply=1.8

.include ../../cells/natrail_bias.sp

* supplies
vsupply vin 0 {supply}
vcopy vcopy 0 {supply}

* iref source with its pad and output resistance
iref 0 iref_pad dc 5u
rsource iref_pad 0 100meg
cpad iref_pad 0 1p
rpad iref_pad iref 100

* logic drive, 1 ns edges through 1 kohm
vactive active_drive 0 pwl(0 0 1u 0 1.001u {supply} 5u {supply} 5.001u 0)
ractive active_drive active 1k
vrange range_drive 0 pwl(0 0 3u 0 3.001u {supply})
rrange range_drive range 1k

xbias vin 0 iref active range pbias nbias icmp ready natrail_bias

* distributed gate load
cnload nbias 0 2p
cpload pbias 0 2p

* unit copies and the comparator node
xncopy ncopy nbias 0 0 sky130_fd_pr__nfet_01v8 w=3 l=2
vncopy ncopy 0 0.7
xpcopy pcopy pbias vcopy vcopy sky130_fd_pr__pfet_01v8 w=8 l=2
vpcopy pcopy 0 {supply-0.7}
vicmp icmp 0 0.7

.control
set num_threads=1
save v(vin) v(nbias) v(pbias) v(ready) v(iref) v(active) i(vsupply) i(vncopy) i(vpcopy) i(vicmp)
tran 1n 6u

meas tran ncopy_on avg i(vncopy) from=2.8u to=2.95u
meas tran pcopy_on avg i(vpcopy) from=2.8u to=2.95u
meas tran icmp_range0 avg i(vicmp) from=2.8u to=2.95u
meas tran icmp_range1 avg i(vicmp) from=4.8u to=4.95u
meas tran supply_on avg i(vsupply) from=2.8u to=2.95u
meas tran supply_off avg i(vsupply) from=0.5u to=0.95u
meas tran ncopy_off avg i(vncopy) from=5.8u to=5.95u
meas tran pcopy_off avg i(vpcopy) from=5.8u to=5.95u
meas tran nbias_on avg v(nbias) from=2.8u to=2.95u
meas tran pbias_on avg v(pbias) from=2.8u to=2.95u
meas tran iref_on avg v(iref) from=2.8u to=2.95u
meas tran iref_off avg v(iref) from=5.8u to=5.95u
let half = 0.5*mean(v(vin))
let ntarget = 0.95*ncopy_on
let ptarget = 0.95*pcopy_on
meas tran ready_rise when v(ready)=$&half rise=1
meas tran ready_fall when v(ready)=$&half fall=1
meas tran ncopy_settle when i(vncopy)=$&ntarget fall=1
meas tran pcopy_settle when i(vpcopy)=$&ptarget rise=1
let ready_delay = ready_rise - 1u
let ready_off_delay = ready_fall - 5u
let nbias_start = ncopy_settle - 1u
let pbias_start = pcopy_settle - 1u
print ready_delay ready_off_delay nbias_start pbias_start
.endc
.end
