power switch fingers at tt, 27 C, 1.8 V
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param supply=1.8
.include switch_finger.sp
.end
