.subckt natrail vin vss pgnd vout sw vref iref en range trim0 trim1 trim2 trim3 substrate=500

xbias vin vss iref active range pbias nbias icmp ready natrail_bias
xsoftstart vin vss vref ready reference ota_out natrail_softstart
xota vin vss reference fb ota_out pbias natrail_ota
xlshift vin vss ota_out gn gp pbias nbias ready natrail_lshift
xcore vin vss gn gp vout pbias nbias icmp cmp pmos_on range active natrail_core
xzcd vin vss sw ng ng_off pbias nbias active zero natrail_zcd
xdriver vin vss pgnd en ready cmp zero pg ng ng_off active pmos_on damp natrail_driver
xpower vin vss pgnd sw pg ng vout damp natrail_power
xdivider vin vss vout fb trim0 trim1 trim2 trim3 natrail_divider
xcout vout vss natrail_cout
xpulldown vin vss vout ready natrail_pulldown

* substrate between the grounds
* The power switches' p-taps on pgnd and the analog blocks' on vss share one substrate. The
* datasheet reasons the default from the planned distance between the power switches and the core.
rsubstrate pgnd vss {substrate}

* wire estimates
* The bias nets run to every block, and cmp crosses from the core to the driver beside the power
* stage, about 150 um. The core's own nets come from its extraction.
cwire_fb fb vss 20f
cwire_reference reference vss 10f
cwire_ota ota_out vss 20f
cwire_pbias pbias vss 60f
cwire_nbias nbias vss 60f
cwire_icmp icmp vss 15f
cwire_cmp cmp vss 30f
cwire_zero zero vss 10f
cwire_active active vss 20f
cwire_ready ready vss 10f
cwire_pmos_on pmos_on vss 20f
cwire_pg pg vss 30f
cwire_ng ng vss 30f
cwire_ng_off ng_off vss 20f
cwire_damp damp vss 20f
.ends natrail
