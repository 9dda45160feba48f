Design failures
===============

Each failure met while building the design, with its cause and its fix. Figures are from the schematic at tt unless a corner is named. They come from signoff sim runs of the bench that each note names, made on the circuit as it stood at the time, and were not run again on the final tree. The sign-off run of the final tree gives the figures in the README.

Low side could not sink the step-back current
---------------------------------------------
A pfet_01v8 low side sinks only 0.9 mA from 1.1 V with its gate at vss at ss and -40 C, because its threshold is near 1.1 V there. The step back from 15 mA needs it to sink the whole inductor current for about 0.6 us. The low side and its replica unit are pfet_01v8_lvt, which sinks 17 mA with its gate at 0.3 V at the same corner. Its mismatch is about twice that of pfet_01v8, which raises the pfet term of the trip budget from 1.6% to about 3%.

pfet_01v8 inputs do not fit at 1.65 V
-------------------------------------
vref + VSG + the tail's saturation voltage exceeds 1.65 V at ss and -40 C with pfet_01v8 inputs. The OTA's input pair and the conveyor's devices that sit on vout are lvt.

Class-AB quiescent above budget
-------------------------------
The level shifter's followers must carry 150 uA to put the gn and gp poles near 4 mS over 8 pF, and translinear matching then needs them 200 output units wide to set 0.15 mA in the output stage. At 40 units the quiescent was about 0.4 mA. The ripple then missed its row at every corner (23 to 29 mV), because the linear stage is weakest where its current turns at the bottom of the window. The followers are now 26 units wide, which sets about 0.6 mA and brings the ripple to 14 to 19 mV. The zero-load input current rises to 1.06 mA at tt, and the efficiency at ff_hot falls to about 80%. A fix that keeps both is a follower of fewer units with its own small translinear bias loop.

Phase margin with load capacitance
----------------------------------
With 20 pF on chip and 20 pF of pad, board and load, the zero-load phase margin was 39.6 degrees at a 25 MHz crossover. natrail_cout was cut to 10 pF and the divider's shunt capacitor was raised so that its high-frequency ratio sits about 10% below the string's, which lowers the crossover to 21.6 MHz at tt and 20.0 MHz at ff_hot, under the 22 MHz budget. The ripple is then checked directly by the ripple bench and Z_out by the loop bench, not through the crossover budget.

Supply bounce on vout
---------------------
Without decoupling on vin, each PMOS edge rings the die supply through the 1 nH bond wire and put 70 mV spikes on vout. 100 pF of cap_mim_m3_1 across vin and vss in natrail_power removed the spikes but left a ring near 500 MHz of about 0.1 V, which still added about 9 mV to the ripple at ff_hot. A further 300 pF through 2 ohm of res_generic_po, close to the ring's own impedance, damps it.

Conveyor offset across corners
------------------------------
The first conveyor was a plain lvt pair over an nfet mirror. Its mirror drains sat at VGS and at vout - VSG, which differ by up to 0.33 V across corners, so its x offset was -1.2 mV at tt, 5.6 mV at ss_cold and -8.4 mV at ff_hot. Each mV moves the lower trip of range 1 by about 10%, so ss_cold and ff_hot missed the 30% limit. The conveyor now holds x on vout with a cascoded nfet error amplifier, an lvt follower and three matched cascoded sinks for x, y and z. Its offset is 0.4 mV at tt, 1.7 mV at ss_cold and -0.4 mV at ff_hot at the lower trip of range 1.

Conveyor loop oscillated
------------------------
The first error-amplifier conveyor rang, because the follower's node and the x node formed two poles near the error node's. The sinks were shortened to L = 1 um, the follower's current doubled, and 0.1 pF of cap_mim_m3_1 makes the error node dominant.

Chain delay
-----------
The first comparator took 42 to 89 ns to decide, against a 9 ns budget. Its decision nodes swing from near vin to the diode voltage with only the overdrive current, into about 0.3 pF, and the first conveyor took about 20 ns to settle. Range 0 then switched at 2.6 MHz with the linear current swinging from -0.4 to 4.1 mA. The decision devices were cut to 2 um by 2 um, which brings the delay to about 26 ns. The remainder is taken out by a feed-forward: the PMOS-on node's swing about its mean is proportional to the inductor voltage, so a 313 kohm and 6.4 pF network from it into the z cascode subtracts 30 ns of the sensed current's slope. Range 0 now switches at 5.7 MHz at tt and range 1 at 8.4 MHz (efficiency bench of the sign-off run, schematic).

Feed-forward injected at x
--------------------------
The feed-forward was first injected at x. Its 6 uA steps were faster than the conveyor's loop, so x left vout by up to 40 mV at each edge, and the replica's own current swung by far more than the feed-forward. It is now injected at the source of the z cascode, after the conveyor.

Feed-forward made the static trips chatter
------------------------------------------
The feed-forward was then driven from cmp. In the trip bench, where nothing switches, each flip of cmp injected a 6 uA step that undid the flip, so the comparator ran as a relaxation oscillator between the trips. The feed-forward now comes from the driver's PMOS-on node, which moves only when the power PMOS does and rests low while the switches rest.

Hysteresis shrinks at ff_hot
----------------------------
Decision devices of L = 1 um put the trips of range 0 at 0.73 and 1.33 of the window at ff_hot, outside the 30% limit, because drain-induced barrier lowering of the short lvt devices weakens the cross devices as their drains rise toward vin. L = 2 um brings them to 0.76 and 1.26, at the cost of about 9 ns of delay.

Zero-current detector decides late
----------------------------------
The detector's decision node charges at about 0.1 uA per mV of overdrive, so it decides about 115 ns after its static trip on the 23 mA/us freewheel slope. The static trip is set at 4.7 mA so that the real trip lands at 2.0 to 2.3 mA over the corners. The lag depends on vout over L, so another inductor moves the trip. A second gain stage, or more current in the sense branch, would remove the dependence.

Long runs
---------
The plan budgets 10 s for a trip run and 2.5 minutes for a trim run. A trip run takes 18 s, because its load ramps at 0.05 mA/us through 122 us so that a chain delay of up to 50 ns moves a trip by under 1%. A trim run takes 2.9 minutes, because each of its nine conditions is a whole-circuit run and a loaded one needs 4 us for the inductor to ramp and the mean to settle. The whole sign-off still takes 15 minutes on 8 cores. A shorter trip run needs a faster chain, and a shorter trim run could take its zero-load conditions from 1 us.

Range 1 switches below its row at ss_cold
-----------------------------------------
The feed-forward offsets a fixed 30 ns, but the chain takes 27 to 32 ns in range 0 and 38 to 41 ns in range 1 at tt, and up to 50 ns in range 1 at ss_cold. Range 1 then switches at 8.3 MHz at ss_cold against the project's row of 8.4 MHz. A feed-forward of 33 ns gave 9.3 MHz there, but put range 0 at ff_hot at 8.3 MHz, above its 7.8 MHz, so the feed-forward stays at 30 ns. A feed-forward whose resistance is switched by range would serve both.

Mismatch budget of the sensing chain
------------------------------------
The conveyor's nfet pair of 40 um2 each gives 0.75 mV of offset sigma, 2.25 mV at 3 sigma against 1 mV, and the decision pair of 2 um by 2 um lvt devices gives 5.7% sigma in its beta ratio against 2.5%. Both were sized for the chain's delay. With 20 samples a corner, the trip rows miss in 5 and 18 of 120 samples, the worst at ff_hot in range 1. A pair of about 180 um2 each and a decision pair near 8 um2 meet the budget, and the chain's delay must then be budgeted again with them, which the delay feed-forward can absorb if it is switched by range.

Trip budget, first attempt
--------------------------
The first attempt of the second build sized every term of the trip budget other than the replica's for matching. The decision pair became pfet_01v8 of 16 um by 1 um, the z sinks lost their cascode, the conveyor pair grew to 40 um by 4 um with lvt loads of 6 um by 12 um, and the standing bias fell to 2.5 uA. The trip bench's 20 samples a corner then kept range 0 inside 0.73 to 1.23, and range 1 missed in 9 of 60 lower-trip samples (0.47 to 1.40). The sensing chain took 153 ns at the upper trip of range 0 and 240 ns in range 1 (delay bench, tt), because the pfet_01v8 pair needs about 1.2 V of VSG at ss and -40 C and left the z sinks no room. The same loads left x 8.5 mV above vout at ss_cold, because the x side of the error amplifier ran out of headroom. The second attempt restored the z cascode, shortened the decision devices to 0.5 um, widened the loads to 24 um and added swing clamps.

Trip budget, second attempt
---------------------------
The design as built. The trip bench's 20 samples a corner keep every upper trip inside 0.91 to 1.16 and every lower trip of range 0 inside 0.86 to 1.29. The lower trip of range 1 misses in 7 of 60 samples (0.70 to 1.47), with a sigma of 12 to 18% of the window against 13 to 20% from the trip budget. The replica unit's own mismatch is 10 to 18% of that trip, so no other term can close it. On the extracted core the sign-off run's samples miss in 13 of 120 lower trips, 12 in range 1 and one in range 0 at ss_cold (1.34), where the conveyor's systematic offset puts the mean at 1.14 of the window.

Trip budget, third attempt
--------------------------
The replica was made four units wide (50:1), with the x sink and the x standing bias four times wider, so that the replica's own term falls by half. The sigma of the lower trip of range 1 fell to 10 to 12%, but the error amplifier's systematic offset grew with the larger x current, and the lower trip's mean rose to 1.23 of the window at ss_cold. It missed in 6 of 60 samples (0.74 to 1.38). The attempt was reverted, and the lower trip of range 1 is listed in signoff/pending with the second attempt's figures. The error node sits 0.6 V above the diode side of the loads at ss_cold, because the follower's VGS adds to the sinks' gate voltage, and a native follower that removed that gap stopped the conveyor at tt and ff_hot.

lvt decision pair closes its hysteresis when hot
------------------------------------------------
Alone, with ideal current sources, the lvt decision pair of 2 um by 2 um trips at 1.53 and 0.64 of its reference at ff and 105 C, and longer lvt devices only reach 1.8 and 0.51. pfet_01v8 devices of 16 um by 0.5 um trip at 1.91 to 1.95 and 0.51 to 0.52 at every corner, so the decision pair is pfet_01v8.

Slow upper trip of the pfet_01v8 decision pair
----------------------------------------------
With the pfet_01v8 pair the off node rests within 0.1 V of vin, and the upper trip waited 55 ns at tt while the sensed current pulled it back (delay bench, range 0). Two diode-connected lvt nfets between the decision nodes hold them within about one threshold of each other and took the delay to 39 ns without moving the static trips.

Conveyor phase margin at ss_cold
--------------------------------
With the larger pair, loads and sinks, the conveyor's own loop had 43.2 degrees of phase margin at ss_cold at the lower trip of range 1 (conveyor bench). The compensation capacitor went from 7 um to 9 um square, which gives 49.8 degrees.

Switching frequency with the matched chain
------------------------------------------
The matched chain decides in 38 to 53 ns, against 27 to 50 ns before, and the feed-forward of range 1 is held to 15 ns by its window's bound. Range 0 then switches at 3.6 to 4.4 MHz and range 1 at 3.9 to 4.3 MHz (system bench, schematic), under the project's rows. Both rows are listed in signoff/pending. A comparator that is both matched and fast needs a preamplifier ahead of the decision pair, or more current than the pfet_01v8 pair's headroom allows at 1.65 V.

Ring damping closed too early
-----------------------------
Closed as soon as the detector latched, the damping switch drew 0.9 mA from vout while the body diode held sw at -0.6 V. The 34 mV dip started a steady zero-load switching cycle in range 1, with 13.0 mV at rest (step bench, tt). The driver's damp signal now only arms the switch, and a latch in natrail_power closes it once sw has risen near vout.

Ring damping too strong
-----------------------
At 1.9 kohm the switch stopped the ring's current within a few ns, the linear stage overshot by 11 mV and range 1 started switching again, with 13.0 mV at rest (step bench, tt). The design review's 1 to 2 kohm assumed about 15 pF on sw. The power cell holds 1.4 pF and the pad 2 pF, so the ring runs at 12.4 MHz and sqrt(L/C) is 3.7 kohm. The switch is 3.8 kohm, a Q of about 1, and the ring dies within 150 ns.

Device probes on the extracted core
-----------------------------------
The trip bench read the linear-stage current from the primary devices' drain currents, which the extracted core does not have, because Magic renumbers its devices. The bench's linear stage now carries a zero-volt source on the core's vout port, and the trip and delay benches read the linear current from it on the schematic and the extraction alike.

Resistor length in the extraction
---------------------------------
Magic reports a res_high_po's length as its body plus 0.16 um, so a body drawn at 64.9 um extracted as 65.06 um and missed the schematic's length. The layout script draws each body 0.16 um short.

Substrate taps reached vss only through the substrate
-----------------------------------------------------
The native array's p-taps and the conveyor's vss reached the vss plate only through the substrate, which LVS refuses. A metal 3 and 4 strap beside the array joins them.

Neighbours of the core in its own configuration
-----------------------------------------------
Declared as cells with no layout, the trip bench's other blocks made the core's row read as met on the schematic. They are included as plain netlists in the core's configuration instead.

Chain delay on the extracted core
---------------------------------
The extracted core decides 17 ns later than its schematic in range 0 at tt (delay bench, 64 and 55 ns against 48 and 43 ns). Wire capacitance on the gain stage's nodes, the decision nodes and the conveyor's x, error and drive nodes each add 2 to 5 ns, and the conveyor's own lag of about 25 ns, set by its 5 to 8 MHz crossover, is the largest part of the chain.

Merged primary units in the extraction
--------------------------------------
Magic gives about half of the primary units with drain and source the other way round, so a merge that matched the schematic's terminal order found 102 of 200 units. The merge script treats drain and source alike.

make layout and the extracted netlist
-------------------------------------
signoff extract refuses a configuration whose extracted netlist does not exist yet, and that netlist is made from its output. make layout runs the extraction with the configuration's merged path set empty.

Ripple on the extracted core
----------------------------
The drawn core couples vin to vout by about 1 pF where its vin and vout plates lie over each other's metal 1 stripes, and gn to both by about 0.6 pF. The supply bounce at each switching edge then put spikes on vout, and the ripple rose from 17.1 mV on the schematic to 20.2 mV on the extraction at ff_hot in range 0, over its 20 mV (ripple bench, ff_hot, range 0). natrail_power's local decoupling was doubled to 200 pF, which gives 16.5 mV on the extraction at the same corner.

Trip bench read the chain's delay
---------------------------------
At 0.05 mA/us the comparator's overdrive near a trip is small, so the sensing chain took 0.3 to 1.7 us to flip rather than 55 to 80 ns, and the ramp read each upper trip 0.8 to 2.1% high and each lower trip 2.8 to 7.4% low (trip bench, all three corners, extracted core). Each run also took about 30 s, because its 5 ns step forced 24,400 points. The ramp now moves 0.4% of the window current a microsecond through 0.4 to 1.6 of each window current and runs fast elsewhere, with a 500 ns step. It reads within 0.55% of a DC sweep run outside sign-off, in about 3 s.

DC sweep lost the hysteresis
----------------------------
In the HSPICE compatibility that sign-off sets for this kit, ngspice solves each point of a DC sweep afresh. Every point then needed gmin stepping, the comparator took either state inside its hysteresis, and a trial run took about 400 s. The trip bench uses the slow transient ramp instead.

Model chain as one lag
----------------------
With the chain's 55 to 79 ns delay as one first-order lag, half periods of 100 to 220 ns never let the lag settle into a delayed ramp. The lag shrank the sensed triangle, the feed-forward's step decided every edge, and the model switched at 14.1 MHz with 0.2 ns glitches in range 0 and 6.1 MHz in range 1, against 2.96 and 2.88 MHz (dev model deck, tt). Each edge's delay is split over six equal lags in series.

Model comparator held halfway
-----------------------------
With the switches following the comparator's state at once, the feed-forward's negative feedback outweighed the hysteresis, and the comparator rested at 0.52 with the PMOS partly on. The model's driver follows the comparator through a 2 ns lag, and the comparator decides in 0.2 ns.

Model start state
-----------------
ngspice does not flag a transient's own operating point as static, so the model started from its half-on state. The model also forces its start state at zero time. OpenVAF aborted in LLVM when analysis() sat directly inside an if, so its value is read into an integer first.

Model shutdown and damping
--------------------------
Cutting the model's linear stage at the detector's latch left 2 mA in the inductor, which drove vout to 1.92 V, and vout then floated at 1.68 V with no load. The model holds the stage on 0.35 us past the latch, as natrail_driver does, and carries the divider's 100 kohm on vout. Its damping switch at first closed while sw sat at -0.57 V and put 48 mV dips on vout at 3 mA. It now closes only once sw has risen near vout, as in natrail_power.

OpenVAF and the host processor
------------------------------
OpenVAF tunes its code for the host's processor unless told otherwise, which is the trap of -march=native. Every build of the model passes --target_cpu generic.

Model switching frequency with the small-signal lead
----------------------------------------------------
With the feed-forward's lead taken from an ac run (34 ns in range 0 at tt), the model switched 22% faster than the transistors in range 0 (3.61 against 2.96 MHz, model bench, tt, extracted core), over the 15% of model_fsw. On the linear current's triangle as it runs in operation, with pmos_on driven and held low in turn, the feed-forward moves the decisions by only 16 ns in range 0 and 10 ns in range 1. The model bench now takes its lead from that triangle bench and prints the small-signal value beside it. The cause of the difference inside the chain has not been traced.

d_source stimulus refused
-------------------------
Edge times computed two ways in floating point printed as the same value, so d_source rejected its file as not increasing. ngspice kept the initial state and still exited 0, and the pins never moved. The logic bench writes times in whole picoseconds and fails on any error line in the ngspice log.

d_cosim time unit
-----------------
d_cosim's Icarus shim takes Icarus's time unit as its tick, and natrail_ctrl has no timescale, so Icarus would count in seconds. A one-line timescale file is compiled ahead of the design for the d_cosim run. This was read in the shim's source, not met in a run.

d_cosim hang
------------
When the compiled Icarus program named in sim_args is missing, ngspice hangs rather than exits. The logic bench compiles the program just before the run and stops on any compile error.

Die grounds on bond wires
-------------------------
With the die's vss and pgnd each on a 1 nH bond wire and nothing else between the die and the board but the sw pad, the whole die rang against the board near 1 GHz at each PMOS edge, with no loss in the loop to damp it. The board model now gives each pad 1 pF to the die's vss (sw's to pgnd) and the die 5 pF through 5 ohm of substrate to the paddle. The die still moves by up to 0.4 V against the board for about 2 ns at the PMOS edge, and is still within 1 mV 4 ns later (system bench, tt, range 0, extracted core). No figure reads across that motion, since the output is taken against the die's vss and the input power at the board.

Disabled rail floated up
------------------------
With en low and no load at ff_hot the power PMOS leaked 13 uA through the inductor into vout, which settled at 1.21 V on the divider's 100 kohm. The conveyor's error node had no shutdown clamp, so the loads' leakage carried it toward vin, and the follower turned the x and z sinks and their cascodes on from vin through the replica and the decision diodes. vin drew 0.56 mA (disable bench, ff_hot, extracted core). The core now clamps the error node and the sink drive to vss while active is low, and natrail_pulldown sinks a limited current from vout. vout then settles at 0.30 V with 134 uA from vin at ff_hot.

Pull-down to vss turns the native array on
------------------------------------------
With gn clamped to vss, a rail held at vss leaves the native high side with no gate-source voltage, and the native conducts. With vout shorted to vss on the die, vin supplies 11.2 mA at tt, 41.9 mA at ff_hot and 0.92 mA at ss_cold (disable bench, case 1, extracted core). The pull-down is therefore a limited sink, and vout settles where the native's own current, which rises tenfold for each 75 mV that vout falls, makes up the sink's current beyond the leakage.

Gain stage set cmp while disabled
---------------------------------
With only the error and drive nodes clamped, the gain stage's output fell to 2 mV at ff_hot, because its mirror leaks more than the reference copy, and cmp stood high while the rail was off (disable bench, ff_hot, schematic). A pfet from the stage's output to vin now holds cmp low while active is low.

Disabled input current near its row
-----------------------------------
The first pull-down mirrored a 6 uA reference 20 times. At ff_hot it sank 121 uA and left vout at 0.29 V, but vin drew 146 uA against 150 uA, because 25 uA flow outside the sink (15 uA of the driver's leakage, the reference's 6 uA and the divider's 3 uA). A 32:1 mirror from 400 kohm sinks 112 uA with a 3.5 uA reference, for 134 uA from vin at 0.30 V (disable bench with an ammeter in each block's supply, ff_hot, schematic).

Nitride cut spacing in the clamp rows
-------------------------------------
The stage clamp first had a 0.15 um gate and shared its vin diffusion with the active inverter's pfet. Their gate contacts' nitride cut boxes then stood 0.23 um apart, and KLayout's npc.2 asks for 0.27 um. The clamp is 0.5 um long, which moves its contact clear.

Soft start released with active
-------------------------------
The first soft start ramped the OTA's reference from vss through about 505 kohm into 1 pF as soon as active rose, 0.25 us after en. The bias takes about 0.6 us to wake the OTA, and by then the reference stood at 0.24 V while vout was still near vss. The OTA saturated as before, and vout rose to 1.14 V while the ramp asked for 0.69 V (start-up bench, tt, 15 mA, extracted core). The ramp is now released by ready, which rises about 1 us after en once the bias has settled, so the OTA starts with its reference at vss and follows the whole ramp. The start-up peak is then the ripple alone, 2 to 9 mV above target, and the mean output settles in 3.1 to 4.1 us at every corner.

Output rises before ready
-------------------------
While pbias comes up, the OTA's second stage and the level shifter's sources turn on before the OTA's first stage, and the OTA's input pair is below its common-mode range with its reference at vss. vout then rises for about 0.3 us before ready, to 0.76 V at tt, 0.51 V at ss_cold and 1.05 V at ff_hot in the re-enable at 15 mA (start-up bench, extracted core), and the ramp takes over from there without overshoot. Holding the level shifter's clamps until ready, in a development copy of the start-up run at tt and zero load, was worse. With the output stage held off, the OTA's output rose to 1.65 V, and vout reached 1.68 V when ready released the clamps. A fix belongs in the OTA, by holding its output low until ready.

Start-up peak at ff_hot with no load
------------------------------------
At ff_hot with no load, the power PMOS's leakage holds vout at 1.21 V while disabled, and the wake before ready lifts it to 1.24 V, 139 mV over target against the project's 120 mV (start-up bench, ff_hot, zero load, extracted core). The soft start cannot help, because the peak comes before the ramp. With a 100 uA sink on vout while active is low, in a development copy of the same run, vout starts at 0.31 V and peaks 4 mV over target. The row is met once vout is held low while the regulator is disabled.

Output rose before ready
------------------------
With the soft start released by ready and the pull-down by active, vout rose to 0.79 V at tt and 0.86 V at ff_hot in the 0.7 us between active and ready, then fell back to 0.4 to 0.5 V when the bias woke, before the ramp took it up (startup bench, case 0, zero load, extracted core). With active high the pull-down had let go, the OTA's output sat low, and gp floated up with vout through the low side's gate capacitance to 2.36 V at ff_hot, above vin, so nothing sank the power PMOS's leakage. The pull-down is now held on until ready, and natrail_softstart holds the OTA's output at vss until ready as well. vout then stayed low until ready at tt with no load, with a 29 mV dip at most near ready, but not in the re-enable at 15 mA (see Level shifter released before ready).

Model on the two-ground board
-----------------------------
The logic bench's model run stopped at 2.9 us, when en first rose, with a timestep of 1e-21 s at vin. The model had no supply decoupling, so the die's vin was the 1 pF pad alone on the 1 nH bond wire, and its switch edges rang that at about 5 GHz with nothing to damp it. Given natrail_power's 200 pF of decoupling and its 300 pF damper through 2 ohm, the model ran the logic bench, but the model bench's run stopped the same way at the board's node at ff_hot in range 1 (sign-off run of 944ab33), and at tt in range 1 and ss_cold in range 0 with the decoupling set to zero but its node kept. The model is back as it was, and the logic bench places the decoupling and damper beside the model in its own deck, which runs (logic bench, tt).

Power switches past their rating
--------------------------------
The 1.8 V power switches saw more than their 1.95 V. In each dead time the NMOS's body diode holds sw near -0.7 V, so the PMOS saw up to 2.64 V from drain to source and drain to gate at ff_hot. At each PMOS turn-on the charge that lifts sw left through the NMOS's junction into pgnd and could return to vss only through the two ground wires, so pgnd rang against vss from -0.98 to +0.65 V near 2 GHz. The NMOS, the PMOS's gate and the driver's last stages then saw up to 2.90 V, and the ratings measurement read 999 mV of ground bounce (system bench, ff_hot, range 0, extracted core). The switches, the drivers' last stages, the sense inverters of pg and ng, the detector's replica and the damping switch are now 5 V devices, and pg falls in about 4 ns, so the PMOS turns on slowly. With these alone pgnd moves 147 mV against vss at ff_hot (107 mV at tt). A capacitor from pgnd to vss returns the edge charge on the die. 100 pF through 2 ohm left 74 mV and 50 pF through 4 ohm 95 mV at ff_hot, with the ripple within 0.3 mV of each other, so the capacitor is 50 pF.

Sense inverter lifted above vin
-------------------------------
The damping switch's latch senses sw on the gates of a 5 V inverter. Its weak pull-up could not hold sw_low against the gates' share of sw's edges, and sw_low rose to 2.30 V at ff_hot, so the 1.8 V inverter after it saw 2.30 V from gate to source. 50 fF of cap_mim_m3_1 on sw_low holds it within the rails.

Damping switch's well forward-biased
------------------------------------
With the PMOS of the damping switch's transmission gate on vin, the closed switch carried damp_1 up with sw while sw rang above vin at rest, and forward-biased that diffusion by 0.26 V at ss_cold (step, start-up and shutdown benches). The PMOS's well was then put on damp_1, which the next note replaces.

Damping switch's current into vout at the switching edges
----------------------------------------------------------
With no capacitance on vout outside the IP the ripple at 15 mA read 21.46 mV at ss_cold in range 1, over its 20 mV, where every bench had placed 20 pF (ripple bench, extracted core). Part of it came from the damping switch, which is open at 15 mA. Its PMOS had its well on damp_1, so its sw diffusion conducted into the well in every on-phase once sw stood a diode drop above vout, and 44 uA flowed through the 1.9 kohm into vout at ff_hot. Its NMOS, with its gate at vss, conducted from damp_1 while the dead time held sw at -0.8 V, and pulled damp_1 0.4 to 0.5 V below vout at ss_cold. With the gate left out the row read 19.06 mV at ss_cold and 18.36 mV at ff_hot, both in range 1.

Each attempt was run at ss_cold and ff_hot in range 1 with no capacitance outside. natrail_cout at 20 pF gave 19.08 and 19.38 mV and cost 0.8 degrees of the loop's margin with 20 pF outside. 10 pF on damp_1 gave 19.33 and 19.31 mV, and both together 18.94 and 19.31 mV. A well switch of two small 5 V PMOS with 20 pF on damp_1 gave 18.90 and 18.10 mV, but with their threshold near 1 V the well lagged damp_1, whose diffusion was forward-biased by up to 0.13 V at the edges and 0.38 V at rest (ripple, step and shutdown benches). The well tied to damp_1 through 250 kohm and 1 pF still left 0.05 to 0.09 V. The well at vin through 250 kohm, with 1 pF to damp_1, forward-biased nothing, but its body effect left the closed PMOS nearly off with sw near vout, so the damping switch measured 325 kohm at ss_cold and 11.8 kohm at tt against 14.1 and 3.64 kohm before, and with 3.33 kohm at ff_hot the model bench's run stopped on a timestep at 1.3 us in range 1 (.ci/run on 29cf51e). The well now sits a fifth of the way from damp_1 to vin through 125 and 500 kohm and follows damp_1 through 1 pF, so that it stands 0.11 to 0.17 V above damp_1, and 20 pF on damp_1 takes the charge that the open gate still passes at each edge. No diffusion of the gate is then forward-biased on the ripple, step and shutdown benches (least margin 0.055 V at ss_cold), the ripple reads 18.93 and 18.13 mV at ss_cold and ff_hot in range 1 with no capacitance outside, the damping switch measures 22.1 kohm at ss_cold and 2.52 kohm at ff_hot, the ring at rest 1.26 mV at ss_cold (0.82 mV before), and natrail_cout stays at 10 pF.

Level shifter released before ready
-----------------------------------
natrail_lshift's clamps let go with active while the OTA's output was held until ready. In between, gn stood a VSG above the held output, the native array lifted vout to 0.47 V at ss_cold before ready, and that step coupled through the low side's gate into gp, which nothing held, to vin + 0.30 V at ss_cold and 2.04 V at ff_hot (start-up bench, re-enable at 15 mA). The clamps are now released by ready. vout then stays at 0.02 to 0.05 V at ss_cold and 0.15 to 0.19 V at ff_hot until ready, and gp stays within 3 mV of vin (same runs).

Die supply above the 1.8 V devices' rating at 1.95 V
----------------------------------------------------
At ff_hot the board supplies 1.95 V, and the die's vin sits within 2 mV of it against the die's vss on average. Every edge of the power stage rings that supply through the vin bond wire, so vin minus vss reaches 1.963 V at each PMOS turn-on, and every 1.8 V device across the supply sees 13 mV more than its 1.95 V (system bench, ff_hot, range 0). Three attempts were made, each recorded with the system or ripple bench at ff_hot. First, the decoupling between 150 pF and 500 pF in all moved the excess only between 20 and 13 mV, with the ripple at 17.2 to 18.4 mV throughout. Second, a slower PMOS turn-on and turn-off (pg's last stage halved) left 12.7 mV with the efficiency 0.2 points lower. Third, the last stage quartered left 7.5 mV, but the driver then took 8 ns at ff_hot and 14 ns at ss_cold from cmp to sw, and the efficiency fell to 77.0% at ff_hot and 82.4% at ss_cold. None reaches 1.95 V, because any ring on a mean that stands within 2 mV of the rating crosses it. The 1.8 V blocks need a supply of their own, filtered from the pad with tens of millivolts of drop, and natrail_core then needs its native array's drains and its 1.8 V devices on separate nets. The decoupling stays at 500 pF and the driver at its faster sizes, and the rows stay pending with the excess.

Driver nodes kicked past the rails
----------------------------------
The ratings measurement found the driver's own nodes driven well past its rails at tt and ss_cold. The dead-time delay inverters were 1.2 um long so as to be slow, and their gate-drain capacitance against their small node capacitance kicked pg_delay_2 to vin + 0.43 V and pg_delay_1 to -0.19 V at each PMOS turn-off. Inner nodes of the gates' stacks, left floating at a rail, were kicked past it by their inputs' edges, up to 2.46 V across a device and 0.49 V of forward bias at en falling (system, step, start-up and shutdown benches). The delays are now short inverters into MIM loads, each stack has the input that turns off last nearest its output or a small clamp, and the latch nodes carry about 9 fF each. With 53 fF delay loads the dead time at ss_cold grew from 4.3 to 4.8 ns and the ripple of range 1 there from 18.0 to 19.8 mV (ripple bench, ss_cold), so the loads are 34 fF, which gives 17.9 mV.

Detector's replica pulled below vss
-----------------------------------
The detector's replica string had its gates on ng. When ng fell at the start of each dead time, the NMOS's body diode took sw to -0.7 V, the replica's finger on sw, with its gate at vss, kept conducting, and it pulled the string's inner nodes and sense to about -0.6 V. That dragged detect below vss through the sense device and its cascode, and the bias source above it saw up to 2.37 V (start-up and shutdown benches, tt). The replica's gates are now driven from vin to vss by sense_on, which rises only after the blanking delay and falls with the driver's ng_off, two stages before ng. While it is off every inner node is clamped to vss, with the clamps next to sw wide enough to hold the next finger off. Turned off only by a copy of ng, the replica still fell with sw, because the 5 V sense inverter switches late.

Detector's and bias's stacks at power-down
------------------------------------------
When the bias turns off, the gates of the stacked units in natrail_bias fall and those of the detector's pbias sources rise, faster than the channels' charge leaves, so the inner nodes were left up to 0.4 V below vss in the bias and up to 0.68 V above vin in the detector (start-up re-enable and shutdown benches). Each inner node is now clamped to its rail while active is low. The clamp on the range leg's top node at first drew 0.14 mA from vin while disabled, through the range switch from the comparator's reference diode, and took the disabled input current to 232 uA at tt (disable bench). The range switch now opens while the bias is off as well.

Model run stopped with the rated switches' parameters
-----------------------------------------------------
With the parameters that the block benches measure on the rated switches, the behavioural model's run stopped at 4.4 us at ff_hot in both ranges with a timestep of 6e-22 s at the board's node, after warnings of a singular matrix at sw (.ci/run on 68e6610). A 5% change of ron_p or tau was enough to let it through, so the run sat at the edge of what the default tolerance resolves. At a reltol of 1e-4 the run completes at every corner and range, and with ron_p, rdamp and tau moved by up to 50% at ff_hot.

Planted power-PMOS fault crashed the model bench
------------------------------------------------
The planted fault first gave the power PMOS a tenth of its fingers. With 5 V devices that is 18 ohm at ss_cold, and the transistors then barely switched, so the model bench found too few edges to compare and exited with an error, which sign-off counts as no catch (.ci/run on 68e6610). The fault is now 1048 fingers for 2048, a mistyped digit: the PMOS reads 3.51 ohm against the 2 ohm row, and the run completes (model bench, ss_cold, range 0).

