* off-chip inductor with its bond wires and pad load
lbond_sw sw sw_board 1n
cpad_sw sw_board 0 2p
linductor sw_board inductor_mid 47u
rinductor inductor_mid vout_board 3
lbond_vout vout_board vout 1n
