rating checks on the two-level driver
.include cells.spice
vsupply vin_die 0 1.8
rpgnd pgnd_die 0 0.05
rvss vss_die 0 0.05
xdut vin_die vss_die pgnd_die sw in chip
.control
tran 1n 1u
write ratings.raw
.endc
.end
