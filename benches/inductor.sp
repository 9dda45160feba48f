* off-chip inductor with its bond wires and pads
cpad_sw sw pgnd_die 1p
lbond_sw sw sw_board 1n
ctrace_sw sw_board 0 1p
linductor sw_board inductor_mid 47u
rinductor inductor_mid vout_board 3
lbond_vout vout_board vout 1n
