.subckt natrail_divider vin vss vout fb trim0 trim1 trim2 trim3

* string
* 100 kohm in all keeps the divider at 11 uA. Taps are 0.5% of VOUT apart and tap 8 gives 1.1 V from 0.6 V.
* The top and bottom arms are two 0.35 um strips each, about 995 ohm/um plus 963 ohm of heads, and the
* 273 ohm steps are 4 um strips of 2.09 um, about 81 ohm/um plus 103 ohm of heads.
xtop0 vout top vss sky130_fd_pr__res_high_po w=0.35 l=20.78
xtop1 top tap0 vss sky130_fd_pr__res_high_po w=0.35 l=20.78
xstep0 tap0 tap1 vss sky130_fd_pr__res_high_po w=4 l=2.09
xstep1 tap1 tap2 vss sky130_fd_pr__res_high_po w=4 l=2.09
xstep2 tap2 tap3 vss sky130_fd_pr__res_high_po w=4 l=2.09
xstep3 tap3 tap4 vss sky130_fd_pr__res_high_po w=4 l=2.09
xstep4 tap4 tap5 vss sky130_fd_pr__res_high_po w=4 l=2.09
xstep5 tap5 tap6 vss sky130_fd_pr__res_high_po w=4 l=2.09
xstep6 tap6 tap7 vss sky130_fd_pr__res_high_po w=4 l=2.09
xstep7 tap7 tap8 vss sky130_fd_pr__res_high_po w=4 l=2.09
xstep8 tap8 tap9 vss sky130_fd_pr__res_high_po w=4 l=2.09
xstep9 tap9 tap10 vss sky130_fd_pr__res_high_po w=4 l=2.09
xstep10 tap10 tap11 vss sky130_fd_pr__res_high_po w=4 l=2.09
xstep11 tap11 tap12 vss sky130_fd_pr__res_high_po w=4 l=2.09
xstep12 tap12 tap13 vss sky130_fd_pr__res_high_po w=4 l=2.09
xstep13 tap13 tap14 vss sky130_fd_pr__res_high_po w=4 l=2.09
xstep14 tap14 tap15 vss sky130_fd_pr__res_high_po w=4 l=2.09
xbottom0 tap15 bottom vss sky130_fd_pr__res_high_po w=0.35 l=25.49
xbottom1 bottom vss vss sky130_fd_pr__res_high_po w=0.35 l=25.49

* trim inverses
xinvert0_p trimb0 trim0 vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvert0_n trimb0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinvert1_p trimb1 trim1 vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvert1_n trimb1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinvert2_p trimb2 trim2 vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvert2_n trimb2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinvert3_p trimb3 trim3 vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvert3_n trimb3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* tree mux
* nfet_01v8 passes 0.6 V with 1.05 V of drive at 1.65 V, and the OTA gate draws no current
xpass0_0a tap0 trimb0 level0_0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpass0_0b tap1 trim0 level0_0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpass0_1a tap2 trimb0 level0_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpass0_1b tap3 trim0 level0_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpass0_2a tap4 trimb0 level0_2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpass0_2b tap5 trim0 level0_2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpass0_3a tap6 trimb0 level0_3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpass0_3b tap7 trim0 level0_3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpass0_4a tap8 trimb0 level0_4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpass0_4b tap9 trim0 level0_4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpass0_5a tap10 trimb0 level0_5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpass0_5b tap11 trim0 level0_5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpass0_6a tap12 trimb0 level0_6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpass0_6b tap13 trim0 level0_6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpass0_7a tap14 trimb0 level0_7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpass0_7b tap15 trim0 level0_7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpass1_0a level0_0 trimb1 level1_0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpass1_0b level0_1 trim1 level1_0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpass1_1a level0_2 trimb1 level1_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpass1_1b level0_3 trim1 level1_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpass1_2a level0_4 trimb1 level1_2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpass1_2b level0_5 trim1 level1_2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpass1_3a level0_6 trimb1 level1_3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpass1_3b level0_7 trim1 level1_3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpass2_0a level1_0 trimb2 level2_0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpass2_0b level1_1 trim2 level2_0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpass2_1a level1_2 trimb2 level2_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpass2_1b level1_3 trim2 level2_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpass3_0a level2_0 trimb3 fb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpass3_0b level2_1 trim3 fb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* feed-forward zero
* cfeed and cshunt cancel the divider pole. cshunt is set 10% above the string's own ratio, which
* lowers the crossover to about 22 MHz and keeps 45 degrees with 20 pF of pad and load on vout.
xfeed vout fb sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xshunt fb vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
.ends natrail_divider
