* supply with board decoupling and bond wire
vsupply supply 0 {vdd}
rsupply supply board 0.05
cboard board board_esr 1u
rboard_esr board_esr 0 0.1
lbond_vin board vin 1n
rbond_vin vin vin_die 0.05

* ground bond wires, analog and power
lbond_vss 0 vss_bond 1n
rbond_vss vss_bond vss_die 0.05
lbond_pgnd 0 pgnd_bond 1n
rbond_pgnd pgnd_bond pgnd_die 0.05

* die to board
* The die couples to the grounded paddle through its attach, about 5 pF over a 4 mm2 die, and
* reaches it through about 5 ohm of substrate. Without this path the die's grounds ring against the
* board on the bond wires at several GHz with nothing to damp them.
cdie vss_die die_back 5p
rdie die_back 0 5

* pads on the die
cpad_vin vin_die vss_die 1p
cpad_vref vref vss_die 1p
cpad_iref iref vss_die 1p
cpad_en en vss_die 1p
cpad_range range vss_die 1p
cpad_trim0 trim0 vss_die 1p
cpad_trim1 trim1 vss_die 1p
cpad_trim2 trim2 vss_die 1p
cpad_trim3 trim3 vss_die 1p

* reference voltage and current, returned to the board's ground
vreference reference_source 0 0.6
rreference reference_source vref 1k
ireference supply iref 5u
rreference_leak iref 0 100meg

* control pins
vrange range_source 0 {range_sel*vdd}
rrange range_source range 1k
vtrim0 trim0_source 0 {vdd*(trim_code-2*floor(trim_code/2))}
vtrim1 trim1_source 0 {vdd*(floor(trim_code/2)-2*floor(trim_code/4))}
vtrim2 trim2_source 0 {vdd*(floor(trim_code/4)-2*floor(trim_code/8))}
vtrim3 trim3_source 0 {vdd*(floor(trim_code/8)-2*floor(trim_code/16))}
rtrim0 trim0_source trim0 1k
rtrim1 trim1_source trim1 1k
rtrim2 trim2_source trim2 1k
rtrim3 trim3_source trim3 1k
ren en_source en 1k

* pad, board and load capacitance on vout, returned to the die's analog ground as the next stage is
cexternal vout vss_die {cext}
