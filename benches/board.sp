* supply with board decoupling and bond wire
vsupply supply 0 {vdd}
rsupply supply board 0.05
cboard board board_esr 1u
rboard_esr board_esr 0 0.1
lbond_vin board vin 1n
rbond_vin vin vin_die 0.05

* reference voltage and current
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

* pad, board and load capacitance on vout
cexternal vout 0 {cext}

