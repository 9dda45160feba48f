.subckt natrail_pulldown vin vss vout ready

* reference, on while ready is low
* ready, not active, releases the sink, so that vout is held through the bias's wake as well. Released
* with active, vout rose to 0.86 V on the switches' leakage before ready at ff_hot.
* 400 kohm into one diode unit gives 2.6 uA at tt. The resistor and the diode follow supply and
* process, so the sink is strongest at ff_hot, where the leakage is, and weakest at ss_cold.
xfeed feed ready vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xfeed0 feed feed0 vss sky130_fd_pr__res_high_po w=0.35 l=100
xfeed1 feed0 feed1 vss sky130_fd_pr__res_high_po w=0.35 l=100
xfeed2 feed1 feed2 vss sky130_fd_pr__res_high_po w=0.35 l=100
xfeed3 feed2 bias vss sky130_fd_pr__res_high_po w=0.35 l=100
xdiode bias bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xclamp bias ready vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

* sink of 32 diode units, 84 uA at tt, 56 uA at ss_cold and 112 uA at ff_hot
* At ff_hot the power PMOS leaks about 83 uA through the inductor into a disabled rail at 0.3 V,
* and 147 uA into one at 0 V. The sink takes that leakage and draws the rest from the native
* array, which is off only while vout stays above gn. The native's current rises tenfold for
* every 75 mV that vout falls, so vout settles at 0.30 V with 134 uA from vin. A larger sink
* lowers vout little and adds its whole current to vin's. A load on the disabled rail pulls
* vout down by itself, so the sink needs to beat the leakage only.
xsink vout bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 mult=32 m=32
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends natrail_pulldown
