power switch fingers at ff, 105 C, 1.95 V
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp 105
.param supply=1.95
.include switch_finger.sp
.end
