* linear stage with the sensing chain, the switches resting
* Each bench adds its own OTA instance, so the loop bench can break the loop at the OTA's input.
xbias vin_die vss_die iref active range pbias nbias icmp ready natrail_bias
xlshift vin_die vss_die ota_out gn gp pbias nbias ready natrail_lshift
* pmos_on is low while the switches rest, so the feed-forward is out
xcore vin_die vss_die gn gp vout_core pbias nbias icmp cmp 0 range active natrail_core
* zero-volt ammeter on the core's vout port: its current is the linear stage's, on the schematic and the extracted core alike
vlinear vout_core vout 0
xdivider vin_die vss_die vout fb trim0 trim1 trim2 trim3 natrail_divider
xcout vout vss_die natrail_cout
vactive active 0 {vdd}
ven en_source 0 {vdd}
ccmp_load cmp vss_die 20f
