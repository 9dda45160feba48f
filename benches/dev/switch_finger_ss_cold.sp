power switch fingers at ss, -40 C, 1.65 V
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp -40
.param supply=1.65
.include switch_finger.sp
.end
