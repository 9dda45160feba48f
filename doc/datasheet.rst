natrail datasheet
=================

Design
------

natrail regulates a 1.1 V rail with two paths in parallel. The linear path is a PMOS-input Miller OTA, a level shifter and a class-AB source-follower output, closed through a resistive divider to a 0.6 V reference. The switching path is a power PMOS and NMOS driving an off-chip 47 uH inductor (3 ohm) from the same rail. A 200:1 replica of the output stage, held at the output voltage by a current conveyor, senses the linear stage's current, and a hysteretic current comparator turns the power PMOS on when that current rises through the upper window edge and off when it falls through the lower edge. The inductor then carries the load's DC current, and the linear stage only supplies the triangular difference, which keeps the ripple low and the efficiency high.

The output stage is a native nfet_03v3_nvt high side (200 units of 55 um by 0.9 um) and a pfet_01v8_lvt low side (200 units of 30 um by 0.5 um) with its well on vout. The native's threshold near zero lets it source 15 mA from a 1.65 V input at ss and -40 C, and the lvt low side can sink the whole inductor current on the step back with its gate above vss. The replica is one more instance of each unit.

The level shifter drives gn and gp from the OTA output through two followers of 26 output units each, a pfet_01v8_lvt up to gn and a native down to gp, each carrying 150 uA. The translinear loop through the followers and the output devices sets about 0.6 mA of class-AB quiescent current, and the followers' conductance puts the gn and gp poles near 80 MHz by the sizing script's estimate.

The conveyor holds x on vout with a cascoded nfet error amplifier (a 40 um by 4 um pair and 24 um by 12 um lvt loads), an lvt follower, and long sinks of 64 um2 for x and for z, each with an lvt cascode whose gate is on vout. The x side carries a standing bias of 2.5 uA from pbias, so x can sink and source, and z is a copy of two units, so the comparator sees twice the replica's current. Two matched sources subtract the standing bias from z. The replica's low side has its well on vout, like the primary's. The comparator is a cross-coupled pfet_01v8 decision pair whose cross devices are twice the diode devices, which sets its trips at twice and half the reference current (VLSI Hybrid DC-DC Regulator, Section II.D, Eq. 3 and 4). The reference leg carries 10 uA in range 0 and 5 uA in range 1. Two diode-connected lvt nfets clamp the decision nodes to about one threshold of each other, so the off node does not rest near vin. A differential gain stage and an inverter give cmp.

The feed-forward network from the driver's PMOS-on node into the z cascode subtracts the sensed current's slope times 36 ns in range 0 and 15 ns in range 1, each under its window's bound of window times L over vin. Its string is 313 kohm, and range 0 shorts 182 kohm of it. The capacitor blocks the mean, and the node rests low while the switches rest, so the static trip points do not move.

The power switches are the kit's 5 V devices, a pfet_g5v0d10v5 of 2048 fingers and an nfet_g5v0d10v5 of 442 fingers, each 5 um by 0.5 um, for 1.80 ohm each at ss, -40 C, 1.65 V and 50 mV across. sw swings from the NMOS's body diode near -0.8 V to vin plus its ring, so vin - sw reaches 2.8 V in every dead time, which the 1.8 V devices' 1.95 V cannot take. Every device whose terminals see sw or pgnd's edge is a 5 V device too: the drivers' last stages, the inverters that sense pg and ng, the detector's replica and the damping switch.

The zero-current detector is a common-gate comparator on sw while the NMOS conducts, through a replica string of the NMOS's own fingers. The replica turns on only after a blanking delay, once the NMOS is fully on, and off with the driver's ng_off, two stages before ng falls. The driver latches the detector's decision until the next PMOS-on, so at light load the converter rests and the linear stage is the regulator. The driver senses pg and ng through short inverters into MIM loads for its dead time, and has tapered buffers of four stages to pg and three to ng. pg falls in about 4 ns, which turns the PMOS on slowly and keeps the charge into sw from ringing the grounds, and rises in about 1.5 ns to open it quickly.

After the detector has latched, the inductor would ring with the switch node's capacitance for tens of microseconds. A damping switch from sw to vout (a transmission gate of 5 V devices in series with 1.9 kohm of res_high_po) is armed by the driver while both switches rest, and a latch in natrail_power closes it once sw has risen past a 5 V sense inverter's threshold near vout, where it carries almost no current. It opens with the next PMOS request. The transmission gate's PMOS has its well on a divider of res_high_po that holds it 0.11 to 0.17 V above the resistor's node, and 1 pF from the well to that node, so that its sw diffusion passes only a few microamps while sw stands above vout and the closed switch never lifts a diffusion above its well while sw rings above vin. 20 pF of cap_mim_m3_1 on the resistor's node takes the charge that the open gate passes at each switching edge, and hands it to vout slowly enough for the linear loop to follow.

The divider is a 100 kohm res_high_po string with 16 taps of 0.5% of vout, selected by a four-level nfet tree mux. Code 8 gives 1.1 V. Its feed-forward and shunt capacitors cancel the divider pole and set the loop's crossover near 22 MHz. natrail_cout is 10 pF of cap_mim_m3_1. natrail_power carries 200 pF of cap_mim_m3_1 across vin and vss as local decoupling, and 300 pF more through 2 ohm of res_generic_po, which damps the ring of the decoupling with the vin bond wire. With the slow PMOS turn-on 150 pF in all would hold the ripple, but the decoupling also sets how far the die's supply rings above the board's at each edge (Power stage and device ratings).

natrail has two grounds. vss returns the analog blocks, natrail_cout, the vin decoupling with its damper, and the load, so that the loop of the on-phase current (decoupling, PMOS, inductor, load) closes on the die. pgnd returns the power NMOS and the last stage of each gate buffer, so that their edge currents stay out of vss. At each PMOS turn-on the charge that lifts sw leaves through the NMOS's junction into pgnd, and 50 pF of cap_mim_m3_1 through 4 ohm from pgnd to vss returns it on the die instead of through both ground wires. Each ground has bond wires of its own. The two share the substrate, which the top-level netlist models as a resistor between them (the subcircuit parameter substrate, 500 ohm by default). Two rows of p+ taps facing each other over a length L of 300 um at a distance d of 100 um, each w = 1 um wide, in a substrate of about 10 ohm cm give rho/(pi L) ln(2d/w), about 560 ohm. The kit gives no substrate resistivity, so 10 ohm cm is an assumption, and the power switches are not drawn yet, so the distance is the planned one.

The link hardly moves the ripple, because the decoupling returns to vss, the NMOS's current to pgnd and the turn-on charge through the ground capacitor either way (make substrate on this tree, ripple bench at 15 mA, extracted core, with 20 pF and with no capacitance outside the IP):

.. list-table::
   :header-rows: 1

   * - substrate link
     - ripple at tt, range 0
     - ripple at ss_cold, range 1
   * - 10 ohm
     - 15.4 and 16.8 mV
     - 18.6 and 18.5 mV
   * - 500 ohm, the netlist's default
     - 15.8 and 16.4 mV
     - 18.6 and 18.9 mV
   * - open
     - 15.8 and 16.4 mV
     - 18.6 and 19.0 mV

Block diagram
-------------

::

   sclk csb sdi --> natrail_ctrl --> en, range, trim[3:0]          sdo <--
                                        |
    vref --> natrail_softstart --reference--(+) natrail_ota --ota_out--> natrail_lshift --gn,gp--> natrail_core ---+--> vout
                                        fb ---(-)      ^                                 primary, 200 units        |
                                         ^             | pbias                           replica, 1 unit -- x      |
                                         |        natrail_bias <-- iref, range, active   conveyor (y = vout), z    |
                                         |             | icmp, ready ------------------> comparator --> cmp        |
                                         |                                                               |         |
                       natrail_divider <-- vout, trim[3:0]     natrail_zcd <-- sw        natrail_driver (pgnd)     |
                                                                    | zero --------------> pg, ng, damp            |
                                                                                                 |                 |
                                                 natrail_power (PMOS, NMOS on pgnd) --> sw --L 47 uH, 3 ohm--------+
                                                 natrail_cout (10 pF) and natrail_pulldown on vout

natrail_ctrl runs on vin with sky130_fd_sc_hd cells and is delivered as synthesisable SystemVerilog. Every other block is a hand-written ngspice subcircuit in cells/, and natrail_core is also drawn by tools/draw_core.py.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - vin
     - supply
     - 1.65 to 1.95 V
   * - vss
     - ground
     - analog ground: substrate, bias, OTA, level shifter, core, divider, detector and the decoupling's return
   * - pgnd
     - ground
     - power ground: the power NMOS's source and body and the driver's last stages, on bond wires of its own
   * - vout
     - inout
     - 1.1 V rail, inductor return and load
   * - sw
     - output
     - switching node to the off-chip inductor
   * - vref
     - input
     - 0.6 V reference, one gate
   * - iref
     - input
     - 5 uA sourced into the pin
   * - en
     - input
     - 1 runs the regulator, 0 shuts it down
   * - range
     - input
     - 0 sets a 0.5 to 2 mA window, 1 sets 0.25 to 1 mA
   * - trim0 to trim3
     - input
     - divider tap, 0.5% of vout a step, code 8 at reset

Logic inputs swing from vss to vin.

Conditions of use
-----------------

Every row of the electrical characteristics holds under the conditions below, which are those of the sign-off benches.

.. list-table::
   :header-rows: 1

   * - condition
     - value
   * - input voltage vin
     - 1.65 to 1.95 V, from a board supply with 1 uF (0.1 ohm) of decoupling, 1 nH and 0.05 ohm of bond wire
   * - grounds
     - vss and pgnd each on 1 nH and 0.05 ohm of bond wire to the board's ground. Each pad has 1 pF to the die's vss (sw's to pgnd), and the die couples to the grounded paddle through 5 pF and 5 ohm
   * - junction temperature
     - -40 to 105 C
   * - load on vout
     - 0 to 15 mA, returned to the die's vss, against which every output figure is taken
   * - inductor
     - 47 uH with 3 ohm in series, 1 nH of bond wire at each end and 1 pF of pad and 1 pF of board trace on sw. Only the nominal value was simulated, so no tolerance of the inductor is covered
   * - capacitance on vout outside the IP
     - 0 to 20 pF of pad, board and load. Every bench places 20 pF, and the loop and ripple benches also run with none
   * - vref
     - 0.6 V through 1 kohm, driving one gate
   * - iref
     - 5 uA sourced into the pin
   * - logic inputs
     - vss to vin, driven by natrail_ctrl or through 1 kohm on the benches

Electrical characteristics
--------------------------

The figures come from the sign-off run that .ci/run made in a fresh clone of commit ca89c32 (README, Results). Minimum and maximum are over the corners tt, ss_cold and ff_hot, both ranges and the mismatch samples where a row has them, and typical is tt. Every bench but logic and flow simulates natrail_core from its merged extraction and the other blocks from their schematics. The rows marked model are the parameters that the model bench measures on the transistors before it runs the model. signoff/natrail.toml holds each row's limit, and a row that misses it is listed under Pending rows. The damping switch's 22.1 kohm is at ss_cold, where its 5 V devices have little gate drive with sw near vout, and the ring at rest still holds there.

.. list-table::
   :header-rows: 1

   * - parameter
     - minimum
     - typical
     - maximum
     - unit
     - bench
   * - output voltage at 15 mA, reset code, against the die's vss
     - 1.101
     - 1.101
     - 1.102
     - V
     - system
   * - output voltage after trim, 8 held conditions, 5 samples a corner
     - 1.097
     - 
     - 1.104
     - V
     - trim
   * - error before trim, same samples
     - -0.23
     - 
     - +1.17
     - %
     - trim
   * - ripple at 15 mA, each range
     - 
     - 15.8 and 16.4
     - 18.6
     - mV
     - ripple
   * - ripple at 15 mA, each range, no capacitance outside the IP
     - 
     - 16.4 and 16.6
     - 18.9
     - mV
     - ripple
   * - deviation on the 0 to 15 mA step, 100 ns edges
     - 
     - 44.2
     - 51.9
     - mV
     - step
   * - deviation on the step back
     - 
     - 49.4 and 54.0
     - 55.8
     - mV
     - step
   * - upper trip over its window edge, 20 samples a corner
     - 0.85
     - 0.90 to 1.09
     - 1.13
     - 
     - trip
   * - lower trip over its window edge, 20 samples a corner
     - 0.53
     - 0.77 to 1.37
     - 1.45
     - 
     - trip
   * - linear loop phase margin, 0 and 15 mA, 0 and 20 pF outside
     - 49.1
     - 56.6 and 58.4
     - 67.4
     - deg
     - loop
   * - start-up to within 2%, 0 and 15 mA
     - 3.24
     - 3.65 and 3.69
     - 4.22
     - us
     - startup
   * - start-up peak above 1.1 V, 0 and 15 mA
     - 2.2
     - 2.2 and 6.0
     - 8.2
     - mV
     - startup
   * - re-enable at 15 mA to within 2%, and its peak above 1.1 V
     - 3.25 and 5.0
     - 3.67 and 5.9
     - 4.21 and 8.2
     - us, mV
     - startup (case 1)
   * - vout and vin's current with en low and no load
     - 0.063 and 59
     - 0.156 and 88
     - 0.260 and 129
     - V, uA
     - disable
   * - efficiency at 15 mA and 1.8 V, each range
     - 79.3
     - 81.3 and 81.8
     - 83.2
     - %
     - efficiency
   * - input current at zero load, 1.8 V, range 0
     - 
     - 1.07
     - 
     - mA
     - idle (tt only)
   * - switching frequency at 15 mA and 1.8 V, range 0
     - 2.47
     - 2.80
     - 3.06
     - MHz
     - efficiency
   * - switching frequency at 15 mA and 1.8 V, range 1
     - 2.29
     - 2.71
     - 3.15
     - MHz
     - efficiency
   * - conveyor loop phase margin, both trips of each range
     - 49.5
     - 53.7
     - 56.4
     - deg
     - conveyor
   * - vout peak to peak 6 to 8 us after the step back
     - 0.27
     - 0.36 and 0.67
     - 1.26
     - mV
     - step
   * - largest magnitude of pgnd minus vss on the die
     - 0.9
     - 1.0 to 63.2
     - 64.3
     - mV
     - system, ripple, step, startup, shutdown
   * - least margin of any MOSFET to its type's rating
     - -0.279
     - -0.008 to +0.023
     - +0.193
     - V
     - system, ripple, step, startup, shutdown
   * - least margin of any junction's forward bias to its type's bound, with sw's bounds
     - -0.737
     - -0.633 to -0.398
     - -0.275
     - V
     - system, step, startup, shutdown
   * - power PMOS on-resistance
     - 1.33
     - 1.46
     - 1.80
     - ohm
     - model (switch block bench)
   * - power NMOS on-resistance
     - 1.80
     - 1.81
     - 1.92
     - ohm
     - model (switch block bench)
   * - damping switch resistance
     - 2.52
     - 3.95
     - 22.1
     - kohm
     - model (switch block bench)
   * - sensing chain delay, feed-forward out, range 0, rising and falling
     - 48.7
     - 65.8 and 56.5
     - 71.0
     - ns
     - model (delay block bench)
   * - sensing chain delay, feed-forward out, range 1, rising and falling
     - 60.3
     - 80.8 and 71.9
     - 92.1
     - ns
     - model (delay block bench)
   * - feed-forward lead in operation, range 0 and range 1
     - 8.6
     - 15.7 and 9.8
     - 22.8
     - ns
     - model (triangle block bench)
   * - model switching frequency against the transistors, 15 mA
     - 0.7
     - 
     - 8.6
     - %
     - model
   * - logic bench failures and unknown outputs after reset
     - 
     - 0 and 0
     - 
     - 
     - logic (once)
   * - worst setup and hold slack of natrail_ctrl, slow and fast corners, 5% derate
     - 0.30
     - 
     - 
     - ns
     - flow (once)
   * - detailed-route violations of natrail_ctrl
     - 
     - 0
     - 
     - 
     - flow (once)

Operation
---------

At 15 mA, tt and 1.8 V the converter switches at 2.80 MHz in range 0 and 2.71 MHz in range 1 (efficiency bench of the sign-off run of ca89c32, extracted core). The product of window and frequency is fixed by the inductor (An Efficient CMOS LDO-Assisted DC/DC Buck Regulator, Section II, Eq. 3 to 5), so the narrower window of range 1 would switch faster. The sensing chain's delay widens each window, and it takes 56 to 81 ns at tt (the model bench's delay block bench, extracted core), so both ranges switch near 3 MHz. The system bench prints the delay left after the feed-forward, 45 and 37 ns at the upper and lower trips of range 0 at tt, the driver's delay included.

.. image:: plots/switching_range0.png
   :width: 500

.. image:: plots/switching_range1.png
   :width: 500

The plots are drawn by tools/plot_waves.py from the ripple bench of the sign-off run of ca89c32 (tt, 15 mA, extracted core), with vout taken against the die's vss. vout steps at each switching edge, where the inductor's slope changes and the linear stage's current turns.

Below about 2 mA of load the zero-current detector holds the NMOS off once the inductor current has fallen to 1 to 3 mA, and the converter rests between bursts.

.. image:: plots/step_range0.png
   :width: 500

The plot shows the 0 to 15 mA step and back at tt in range 0 (step bench of the sign-off run of ca89c32, extracted core). Over the corners and both ranges the output deviates by at most 51.9 mV on the step up and 55.8 mV on the step back (same run).

The loop is stable with 0 to 20 pF of pad, board and load capacitance on vout outside the IP. Every bench places 20 pF there, and the loop bench runs with 0 and 20 pF and reports the lower margin.

Start-up and shutdown
---------------------

At en rising, natrail_bias starts first and the driver is released once ready rises, about 1.1 us after en at tt with no PMOS turn-on before it (startup bench, extracted core). natrail_softstart holds the OTA's reference at vss and its output low until ready, then lets the reference follow vref through 505 kohm into 1 pF of cap_mim_m3_1, a time constant of 0.6 to 0.8 us with the OTA's input. The linear loop then tracks the ramp and never saturates, so vout rises without overshoot. natrail_lshift's clamps on gn and gp are released by ready as well, so that nothing lifts vout or gp during the bias's wake. Without it the saturated OTA drove the native array fully on and vout peaked 0.37 to 0.50 V above its target. The startup bench runs en rising once (case 0) and a re-enable at 15 mA (case 1), where en falls at 2 us from regulation and rises again at 3.5 us, after active has fallen and the soft start has been reset. Figures are read after the last rise of en.

At en falling the PMOS opens at once, the NMOS freewheels until the zero-current detector latches, and active keeps the bias, the linear stage and the detector on for 0.35 us more before the bias turns off and the soft start resets.

The sign-off runs the shutdown bench at every corner in range 0, with the extracted core, for the rating rows (make shutdown runs it alone). Case 0 opens en at 5 us at 15 mA, with the load left on. Case 1 steps the load back to zero at 5 us and opens en 0.2 us later. The plan's limits for these runs are vout within 1.1 V +/- 10% and sw within -0.8 V and vin + 0.8 V. The figures below are from the sign-off run of ca89c32. The NMOS's body diode holds sw near -0.8 V in each dead time at ss_cold, at every edge and not only at shutdown. Its lowest point is -0.81 V against the board's ground, and -0.784 V against pgnd, the NMOS's body, against which the ratings rows hold it at -0.8 V. In case 0 at tt the load pulls vout to 0.07 V after shutdown, where the damping switch cannot close, and sw rings for several microseconds.

.. list-table::
   :header-rows: 1

   * - corner
     - case
     - inductor current at en falling
     - highest vout
     - sw range against the board
     - active falls after en
   * - tt
     - 0
     - 14.8 mA
     - 1.106 V
     - -0.71 to 1.79 V
     - 0.86 us
   * - tt
     - 1
     - 10.3 mA
     - 1.156 V
     - -0.71 to 1.79 V
     - 0.66 us
   * - ss_cold
     - 0
     - 14.1 mA
     - 1.106 V
     - -0.81 to 1.72 V
     - 0.91 us
   * - ss_cold
     - 1
     - 10.5 mA
     - 1.156 V
     - -0.81 to 1.72 V
     - 0.75 us
   * - ff_hot
     - 0
     - 14.7 mA
     - 1.108 V
     - -0.55 to 1.94 V
     - 0.79 us
   * - ff_hot
     - 1
     - 9.7 mA
     - 1.146 V
     - -0.55 to 1.94 V
     - 0.58 us

While disabled, natrail_lshift holds gn at vss and gp at vin, natrail_core clamps its conveyor's error and sink-drive nodes to vss and its gain stage to vin, and natrail_pulldown sinks a limited current from vout from a bias of its own (a 400 kohm res_high_po into a diode, mirrored 32 times), since iref is shunted while active is low. The sink is not a switch to vss, because a rail held at vss leaves the native array with its gate and source both at vss, and the native conducts milliamps. vout instead settles where the native's own current, which rises tenfold for each 75 mV that vout falls, makes up the sink's current beyond the leakage into the rail. The sink draws 56 to 112 uA over the corners, which beats the power PMOS's leakage through the inductor (about 83 uA at ff_hot into a rail at 0.3 V). A load left on the disabled rail pulls vout lower still and draws its current from vin through the native array. The disable bench runs the whole circuit with en low from the start (extracted core). Case 0 is the row's case, with no load.

.. list-table::
   :header-rows: 1

   * - case
     - figure
     - tt
     - ss_cold
     - ff_hot
   * - 0, no load
     - vout, vin's current
     - 0.156 V, 88 uA
     - 0.063 V, 59 uA
     - 0.260 V, 129 uA
   * - 1, vout shorted to vss on the die
     - vin's current
     - 11.2 mA
     - 0.92 mA
     - 41.9 mA
   * - 2, 73 ohm on the rail (15 mA at 1.1 V)
     - vout, load current, vin's current
     - 0.082 V, 1.11 mA, 1.19 mA
     - 0.023 V, 0.32 mA, 0.35 mA
     - 0.157 V, 2.15 mA, 2.27 mA

The rows hold the no-load case at every corner to 0.35 V, below the threshold of the 1.8 V devices that a next stage on the rail would use, and to 150 uA, a tenth of the idle current's limit. Case 0 is the sign-off run of ca89c32. Cases 1 and 2 are make disable on an earlier tree, before the rated switches, and were not run again.

Power stage and device ratings
------------------------------

The power switches are budgeted by tools/size_switch.py from single 5 um fingers at each corner, with the gate at full vin and 50 mV across, as the model bench measures them (the script's output on this tree). The plan's budget is 2 ohm each at ss, -40 C and 1.65 V, and the counts keep 10% below it. The NMOS is weakest hot, at 1.92 ohm at ff_hot.

.. list-table::
   :header-rows: 1

   * - switch
     - fingers of 5 um by 0.5 um
     - on-resistance at ss_cold, tt, ff_hot
     - gate capacitance
     - gate charge over a switching edge
   * - pfet_g5v0d10v5 (high side)
     - 2048
     - 1.80, 1.46, 1.33 ohm
     - 11.6 pF
     - 26.5 pC
   * - nfet_g5v0d10v5 (low side)
     - 442
     - 1.80, 1.81, 1.92 ohm
     - 3.4 pF
     - 4.9 pC

The gates take 0.17 mW at 3 MHz, 1.0% of the 16.5 mW output, and would take 2.1% at 6 MHz and 4.1% at 12 MHz. The switches put 7.4 pF on sw with their gate overlaps. The driver's delay from an edge of cmp to the edge of sw that it starts, on the system bench at 15 mA in range 0, is below. This and the rest of the section's figures come from the sign-off run named under Electrical characteristics, with the extracted core. It includes the dead time, since the PMOS waits until ng has fallen, and it adds to the sensing chain's delay.

.. list-table::
   :header-rows: 1

   * - corner
     - cmp rising to sw rising (PMOS on)
     - cmp falling to sw falling (PMOS off)
   * - tt
     - 4.86 ns
     - 2.06 ns
   * - ss_cold
     - 7.07 ns
     - 2.25 ns
   * - ff_hot
     - 3.80 ns
     - 1.97 ns

At each PMOS turn-on the charge that lifts sw comes from the vin decoupling on vss and leaves through the NMOS's junction into pgnd. The ground capacitor returns it on the die. The rows ground_bounce hold the magnitude of pgnd minus vss to 300 mV on every whole-circuit bench, so that the n+ diffusions at vss beside the power stage, whose substrate pgnd's taps hold, stay within the kit's 0.3 V of forward bias for nfet_01v8's junction, and those at pgnd within the same the other way. It reads 64.3 mV at most. With the 1.8 V switches and no ground capacitor the grounds rang against each other from -0.98 to +0.65 V near 2 GHz.

measure/ratings.py reads every MOSFET of every whole-circuit run (system, ripple, efficiency, step, start-up and shutdown benches) from the solver's own points, each against its own terminals' nodes, with the source taken as the lower diffusion of an NMOS and the higher of a PMOS. It holds each type to the operating voltages of the kit's documentation (SkyWater SKY130 PDK, Device Details), the gate-drain and gate-bulk voltages to the gate-source rating, and prints the worst device, value and time of each quantity. The diffusions on sw are the power stage's body diodes, which conduct in every dead time by design. They are left out of the body figures, and sw itself is held at or above -0.8 V against pgnd and at most 0.8 V above vin. Every other junction keeps the kit's range. MIM capacitors and poly resistors are not read.

.. list-table::
   :header-rows: 1

   * - type
     - drain-source
     - gate-source, gate-drain, gate-bulk
     - body forward
     - body reverse
     - least margin, tt and ss_cold
     - least margin, ff_hot
     - forward bias, worst
   * - nfet_01v8
     - 1.95 V
     - 1.95 V
     - 0.3 V
     - 1.95 V
     - -0.008 V
     - -0.152 V
     - 0.66 V
   * - nfet_01v8_lvt
     - 1.95 V
     - 1.95 V
     - 0.3 V
     - 1.95 V
     - +0.125 V
     - -0.019 V
     - 0.33 V
   * - nfet_03v3_nvt
     - 3.3 V
     - 3.3 V
     - 0 V
     - 3.3 V
     - +1.480 V
     - +1.337 V
     - none
   * - nfet_g5v0d10v5
     - 11 V
     - 5.5 V
     - 0 V
     - 5.5 V
     - +2.925 V
     - +3.010 V
     - 0.66 V
   * - pfet_01v8
     - 1.95 V
     - 1.95 V
     - 0.1 V
     - 1.95 V
     - -0.008 V
     - -0.279 V
     - 0.15 V
   * - pfet_01v8_lvt
     - 1.95 V
     - 1.95 V
     - 0.1 V
     - 1.95 V
     - +0.096 V
     - -0.045 V
     - 0.84 V
   * - pfet_g5v0d10v5
     - 11 V
     - 5.5 V
     - 0 V
     - 5.5 V
     - +2.871 V
     - +2.968 V
     - 0.11 V

At tt and ss_cold every device keeps within its rating but for natrail_core's output inverter, whose input the gain stage's clamp lifts 8 mV past vin when active rises at enable (1.958 V at tt). At ff_hot the board supplies 1.95 V, the rating of the 1.8 V devices, and the die's vin rings above it against vss at each PMOS edge, so every 1.8 V device across the supply sees a few tens of millivolts more, and nodes kicked past that supply more still. The 1.8 V blocks need a supply of their own, filtered from the pad, and the core then needs its native array's drains and its 1.8 V devices on separate nets (Design failures, Die supply above the 1.8 V devices' rating at 1.95 V). The rows that miss are in signoff/pending with their figures.

The forward biases above are the junctions that sw's edges and the core's wake still drive past their rails. The detector's replica string follows sw below vss at some edges before its clamps hold it (0.66 V at ss_cold). ng dips about 0.1 V below pgnd and pg rises about 0.06 V above vin as sw couples through the switches' gates, against the 5 V devices' 0 V. natrail_core's replica low side has its well on vout, and x rises 0.84 V above it while the core wakes (re-enable at ss_cold). These stand in signoff/pending under the rows junction_forward.

natrail's area is the drawn core and an estimate of the other blocks from their devices by tools/area.py (each device with its contacted diffusion and spacing, and 1.6 times that for wiring, taps and wells, the MIM arrays at their pitch):

.. list-table::
   :header-rows: 1

   * - block
     - area
     - source
   * - natrail_core
     - 70,111 um2
     - drawn
   * - natrail_power (switches 38,000 um2, 571 MIM plates 307,000 um2)
     - 347,000 um2
     - estimated
   * - natrail_lshift, natrail_cout, natrail_driver and the other blocks
     - 27,000 um2
     - estimated
   * - natrail
     - 444,000 um2
     -

Production trim
---------------

Read the mean output at 1.8 V, 7.5 mA and 27 C with the reset code 8. The code is then 8 - round((reading / 1.1 - 1) / 0.005), held within 0 to 15, and it is kept for every supply, load and temperature. measure/trim.py does the same on the transistors, and prints the reading, the error before trim and the code.

Over the 5 mismatch samples of each corner, the reading at the reset code lies -0.23 to +1.17% from 1.1 V, and the trimmed output stays within 1.097 to 1.104 V over the 8 held conditions (trim bench of the sign-off run of ca89c32, extracted core).

Configuration register
----------------------

natrail_ctrl (logic/natrail_ctrl.sv) holds en, range and trim in a register loaded through a serial port. While csb is low, each rising edge of sclk shifts sdi into an 8-bit shift register, most significant bit first. The rising edge of csb copies the shift register into the register. sdo is the shift register's most significant bit, so a frame clocked in reads back the previous content, which after a write is the register's value. rst_b low resets the register to en 0, range 0 and trim 8, and the shift register to the same frame, so a csb edge with no frame after reset loads the reset values and sdo is never unknown. A frame of other than 8 bits leaves the last eight bits shifted in, so a 7-bit frame takes its first bit from the previous content and a 9-bit frame drops its first bit.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - rst_b
     - input
     - asynchronous reset, active low
   * - sclk
     - input
     - serial clock, 50 MHz at most
   * - csb
     - input
     - frame select, active low; its rising edge loads the register
   * - sdi
     - input
     - serial data in, sampled on sclk rising
   * - sdo
     - output
     - serial data out, the shift register's most significant bit
   * - en, range, trim[3:0]
     - output
     - to the regulator's pins of the same names

.. list-table::
   :header-rows: 1

   * - frame bit
     - field
     - reset
     - meaning
   * - 7
     - en
     - 0
     - 1 runs the regulator
   * - 6
     - range
     - 0
     - 0 sets the 0.5 to 2 mA window, 1 the 0.25 to 1 mA window
   * - 5 and 4
     - reserved
     - 0
     - written as 0, read back on sdo as written, not stored
   * - 3 to 0
     - trim
     - 8
     - divider tap, 0.5% of vout a code

The host moves sdi and csb on sclk's falling edge. The constraints of the flow (logic/flow/constraint.sdc) take sclk at 20 ns, sdi and csb arriving up to half a period after sclk's rising edge, and sdo sampled on the next rising edge with 4 ns of output delay. en, range and trim feed analog pins and need only settle within a frame.

The logic bench (measure/logic.py) runs a self-checking Icarus bench with a fixed seed against a reference model: directed frames, 300 random frames, a bare csb edge after reset and after a write, reset in the middle of a frame, frames of 7 and 9 bits and sdo read back on every frame. It counts a failure for every mismatch and an unknown output for every x or z on sdo, en, range or trim after the first reset. It then runs natrail_ctrl in ngspice's d_cosim around the behavioural model at its default parameters, with the board, the inductor and a 110 ohm load, and counts a failure unless code 12 moves vout from code 8 by four steps of 5.5 mV within 30%, and en low shuts vout down. logic/flow.sh runs the kit's stock OpenROAD flow on natrail_ctrl (sky130hd, 60 um by 60 um) and times the routed design with one Liberty corner loaded at a time, ss at 100 C and 1.60 V and ff at -40 C and 1.95 V, with a 5% derate on cells and nets. The kit has no sky130_fd_sc_hd Liberty at 1.65 V or 105 C, so the slow corner is the nearest it has. The flow's SPEF comes from OpenRCX's one nominal rule set.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - logic bench failures
     - 0 in 3643 checks
   * - outputs unknown after reset
     - 0
   * - vout at code 8 and the step of one code, model through d_cosim
     - 1.0996 V and 5.55 mV
   * - setup slack, slow and fast
     - 4.38 and 4.75 ns
   * - hold slack, slow and fast
     - 0.98 and 0.30 ns
   * - detailed-route violations
     - 0

The figures are from the logic and flow benches of the sign-off run of ca89c32. A planted fault that resets the shift register to zero instead of the reset frame is caught by the logic bench.

Behavioural model
-----------------

model/natrail.va is a Verilog-A model of the regulator with the ports of natrail, compiled by OpenVAF for ngspice (make model, or by each bench into its own run folder). It is continuous in time, with no event functions, and each state is an internal node that settles as time constant times its slope equals target less state.

- The linear stage is a transconductance gm_o (1 + a0 / ((1 + s/p1)(1 + s/p2))) from the error between vout and its set point, clipped smoothly at its source and sink limits, with a quiescent current from vin and the output capacitance of natrail_cout and the core. The set point is vref times the divider's gain over 1 - 0.005 (code - 8).
- The sensed current is the linear current over the replica ratio of 200. The sensing chain's delay of each edge is split over six equal lags in series, because one first-order lag never settled into a delayed ramp within a half period (Design failures).
- The delay feed-forward of each range is a term of its own: its lead tau times pmos_on less its running mean, over L, is taken from the sensed current, with the blocking capacitor as a high-pass.
- The comparator's hysteresis is a continuous bistable node whose threshold moves from the upper to the lower trip as it switches, and the zero-current detector is a second bistable node that opens the NMOS and holds until the next PMOS-on.
- The power switches and the damping switch are resistances driven by those nodes through a 2 ns driver lag, with body diodes at sw. The NMOS and its body diode return to pgnd, which the substrate link joins to vss (500 ohm by default).
- The model has no soft start, no pull-down and no vin decoupling. At enable its linear stage follows vref at once, and while disabled its rail is held only by the divider. The logic bench places natrail_power's decoupling beside it.

The model bench (command bench model, measure/model.py) takes every parameter from short block benches of the transistors at the corner it runs, through the same netlists as the other benches, and writes them into the model's instance.

.. list-table::
   :header-rows: 1

   * - parameters
     - block bench
   * - set point, quiescent current
     - linear stage at rest, operating point and a 1 us transient at zero load
   * - gm_o, a0, p1, p2 and the core's capacitance on vout
     - ac of the linear stage's current into vout, fitted from 10 kHz to 1 GHz
   * - source and sink limits
     - dc with vout held 20 mV below and above 1.1 V
   * - ron_p, ron_n, rdamp
     - natrail_power with its gates held, 50 mV across each switch
   * - chain delay of each edge
     - the delay bench, feed-forward out
   * - trip points
     - the trip bench
   * - feed-forward lead and blocking time constant
     - the linear current's triangle as in operation, with pmos_on driven and held low in turn, and an ac run for the blocking time constant

It then runs the model and the transistors at 15 mA with the same inductor, board and load as the system bench, and prints model.fsw_error_pct. Nothing is kept between runs.

The ac run gives the feed-forward a small-signal lead of 34 to 36 ns in range 0 and 14 to 15 ns in range 1, near the design's 36 and 15 ns. On the triangle, the decisions move by only 16 to 23 ns and 9 to 11 ns. With the small-signal lead the model ran 22% fast in range 0 at tt, so the model takes the lead in operation (Design failures). At its default parameters, which carry the design's 36 and 15 ns, the model switches at 3.62 and 2.96 MHz in ranges 0 and 1, and with the feed-forward term taken out at 2.32 and 2.44 MHz (benches/dev/model.sp at tt), the slowing that finding D4 of the design review predicts.

.. list-table::
   :header-rows: 1

   * - corner, range
     - model (MHz)
     - transistors (MHz)
     - error
     - ripple, model and transistors (mV)
     - efficiency, model and transistors (%)
   * - tt, 0
     - 2.75
     - 2.80
     - 1.9%
     - 10.9 and 15.8
     - 80.8 and 81.3
   * - tt, 1
     - 2.73
     - 2.71
     - 0.7%
     - 13.1 and 16.4
     - 81.7 and 81.8
   * - ss_cold, 0
     - 2.50
     - 2.43
     - 2.7%
     - 9.5 and 17.1
     - 83.9 and 83.8
   * - ss_cold, 1
     - 2.54
     - 2.64
     - 3.8%
     - 13.0 and 18.6
     - 84.8 and 84.2
   * - ff_hot, 0
     - 2.94
     - 2.71
     - 8.6%
     - 13.0 and 16.7
     - 77.0 and 77.6
   * - ff_hot, 1
     - 2.58
     - 2.41
     - 6.8%
     - 14.7 and 17.8
     - 77.5 and 78.1

The model's frequency holds within 8.6% of the transistors at every corner and range. Its ripple reads 17 to 44% low, because one gm_o stands for the output stage over the whole window, so ripple from the model is an estimate and the ripple row is judged on the transistors. The figures are from the model bench of the sign-off run of ca89c32, with the extracted core. The model bench runs the behavioural model at a reltol of 1e-4, at which it rides through its switch edges at every corner.

make records runs the model bench at tt at 1.65, 1.8 and 1.95 V and then the model alone over load and supply (tools/model_records.py). The plot below compares it with the transistors at 15 mA (the model bench's own run) and at 3 mA (the efficiency bench with a 3 mA load).

.. image:: plots/model_efficiency.png
   :width: 500

.. list-table::
   :header-rows: 1

   * - load (mA)
     - efficiency, range 0 (%)
     - efficiency, range 1 (%)
     - ripple, range 0 (mV)
     - ripple, range 1 (mV)
   * - 0.5
     - 19.5
     - 19.6
     - 0.0
     - 0.0
   * - 1
     - 29.6
     - 30.2
     - 0.0
     - 18.5
   * - 2
     - 42.3
     - 43.5
     - 15.2
     - 16.2
   * - 3
     - 50.5
     - 52.3
     - 9.8
     - 14.0
   * - 5
     - 63.9
     - 66.2
     - 11.5
     - 13.2
   * - 7.5
     - 71.6
     - 74.1
     - 10.9
     - 13.2
   * - 10
     - 76.1
     - 77.9
     - 10.9
     - 13.2
   * - 12.5
     - 79.1
     - 80.2
     - 10.9
     - 13.2
   * - 15
     - 81.0
     - 81.9
     - 10.9
     - 13.3

At 0.5 mA (and 1 mA in range 0) the converter rests and the linear stage carries the load. At 3 mA the transistors reach 55.6 and 56.7% against the model's 50.5 and 52.3%, and at 15 mA 82.4 and 83.0% against 81.0 and 81.9%. The model carries no gate-drive or switching loss, and its quiescent current is the linear stage's alone. Over 1.65 to 1.95 V at 15 mA in range 0 the model's mean output moves from 1.10230 to 1.10225 V, -0.14 mV/V, with its set point taken from the transistors at each supply. The trim bench's held conditions give the transistors' own output over supply, load and temperature. The figures are from tools/model_records.py, run after the model and efficiency benches at tt as make records runs them, on an earlier tree, before the rated switches, and were not run again.

Trip points
-----------

The lower trip of each range is the hardest to hold, because the replica unit carries only 2.5 uA (range 0) or 1.25 uA (range 1) of net current there on top of about 3 uA of class-AB quiescent in each of its devices. The trip budget below gives each term's sigma as a share of the lower trip, from the operating point of each device at that trip and the kit's threshold mismatch (printed by tools/trip_budget.py, schematic). The conveyor terms act through the replica's conductance, about 10% of the lower trip of range 1 for each mV between x and vout. The decision pair's term is the sigma of its beta ratio, an estimate from the diode's gm/ID.

.. list-table::
   :header-rows: 1

   * - term
     - tt range 0
     - tt range 1
     - ss_cold range 0
     - ss_cold range 1
     - ff_hot range 0
     - ff_hot range 1
   * - replica native
     - 5.9
     - 9.8
     - 5.0
     - 7.6
     - 6.7
     - 11.8
   * - replica pfet_01v8_lvt
     - 4.7
     - 10.5
     - 2.8
     - 6.7
     - 6.5
     - 14.0
   * - conveyor pair
     - 2.5
     - 4.6
     - 2.0
     - 3.3
     - 3.0
     - 5.7
   * - conveyor loads
     - 2.2
     - 4.1
     - 1.9
     - 3.2
     - 2.7
     - 5.0
   * - x and z sinks
     - 1.6
     - 2.5
     - 1.8
     - 2.9
     - 1.4
     - 2.2
   * - standing bias and subtracting sources
     - 0.5
     - 1.1
     - 0.6
     - 1.3
     - 0.5
     - 0.9
   * - decision pair beta ratio
     - 4.1
     - 4.3
     - 5.0
     - 5.4
     - 3.5
     - 3.7
   * - reference legs
     - 0.2
     - 0.2
     - 0.2
     - 0.2
     - 0.1
     - 0.1
   * - total
     - 9.4
     - 16.5
     - 8.4
     - 12.8
     - 10.9
     - 20.3

Every term but the replica's own is at or near its share of the plan's budget. The replica's own term is 10 to 18% of the lower trip of range 1, so that trip cannot hold 20 samples inside 0.7 to 1.3 of its window at 0.6 mA of quiescent, and it is listed in signoff/pending. Halving the quiescent would halve the term but left 39 degrees of zero-load phase margin in a trial, and a replica of four units lowered the sigma to 10 to 12% but raised the error amplifier's systematic offset at ss_cold (doc/failures.rst).

The table below gives the mean and sigma of each ratio over the 20 mismatch samples of each corner and range, from the values of the sign-off run of ca89c32, with the extracted core (tools/trip_statistics.py on its spec/values.csv). The trip bench reads static trips, within 0.55% of a DC sweep. The budget's sigma for the lower trip is 8.4 to 10.9% in range 0 and 12.8 to 20.3% in range 1. The samples' sigma of the lower trip is 8.9 to 10.6% in range 0 and 13.2 to 19.4% in range 1, near the budget's given the spread of a sigma from 20 samples (about 16%). The lower trips' means sit from 4% below to 23% above their edges, most above at ss_cold, and 11 of the 120 lower trips lie outside 0.7 to 1.3, 10 of them in range 1. Every upper trip holds.

.. list-table::
   :header-rows: 1

   * - ratio
     - corner
     - range
     - samples
     - mean
     - sigma
     - least
     - greatest
     - outside 0.7 to 1.3
   * - upper trip
     - ff_hot
     - 0
     - 20
     - 0.944
     - 0.037
     - 0.884
     - 1.017
     - 0
   * - upper trip
     - ss_cold
     - 0
     - 20
     - 1.032
     - 0.051
     - 0.952
     - 1.107
     - 0
   * - upper trip
     - tt
     - 0
     - 20
     - 0.977
     - 0.042
     - 0.910
     - 1.050
     - 0
   * - upper trip
     - ff_hot
     - 1
     - 20
     - 0.932
     - 0.052
     - 0.853
     - 1.052
     - 0
   * - upper trip
     - ss_cold
     - 1
     - 20
     - 1.033
     - 0.057
     - 0.940
     - 1.129
     - 0
   * - upper trip
     - tt
     - 1
     - 20
     - 0.983
     - 0.051
     - 0.898
     - 1.089
     - 0
   * - lower trip
     - ff_hot
     - 0
     - 20
     - 1.012
     - 0.106
     - 0.757
     - 1.167
     - 0
   * - lower trip
     - ss_cold
     - 0
     - 20
     - 1.151
     - 0.089
     - 0.945
     - 1.301
     - 1
   * - lower trip
     - tt
     - 0
     - 20
     - 1.090
     - 0.095
     - 0.865
     - 1.242
     - 0
   * - lower trip
     - ff_hot
     - 1
     - 20
     - 0.961
     - 0.194
     - 0.525
     - 1.282
     - 1
   * - lower trip
     - ss_cold
     - 1
     - 20
     - 1.225
     - 0.132
     - 0.930
     - 1.448
     - 6
   * - lower trip
     - tt
     - 1
     - 20
     - 1.122
     - 0.159
     - 0.766
     - 1.367
     - 3

.. image:: plots/trip_spread.png
   :width: 500

The plot shows each sample's trip ratio by corner and range, with the rows' band of 0.7 to 1.3 (trip bench of the sign-off run of ca89c32, extracted core).

Layout
------

natrail_core is drawn by tools/draw_core.py with gdstk, from the layers and rules of the kit's Magic and KLayout technology files, and measures 300 um by 234 um (70,100 um2). The native units form one row of 203 fingers, with the replica at the centre and a dummy at each end, and the pfet_01v8_lvt units form a second row below it in one n-well on vout, the replica's well included. Tap columns break each row every 27 um at most. Plates of metal 3 and 4 carry vin over the native row's drains, vout from the native row's sources to the pfet row's sources, and vss below. x runs as one straight line from the pfet replica through the native replica to the conveyor, and y is a metal 3 tongue of the vout plate at the array's centroid, so only the linear current and the class-AB quiescent flow in metal that y shares. The conveyor, the standing-bias sources, the sinks and the decision pair sit above the array's centre in mirrored or common-centroid rows. The active inverter and the shutdown clamps of the error, sink-drive and gain-stage nodes sit in the plain rows beside them, and active has its own metal 3 track. The core passes Magic's and KLayout's DRC and matches its schematic in netgen (signoff run of signoff/natrail_core.toml).

.. image:: plots/core_layout.png
   :width: 500

The script prints the error that its own geometry adds to the lower trip of range 1, where each mV between y and x moves the trip by 10.4%.

.. list-table::
   :header-rows: 1

   * - current on the vout bus
     - mean offset of the units from the y tap
     - trip error
   * - linear, 0.25 mA
     - 2.26 uV (native units)
     - under 0.02%
   * - quiescent, 0.7 mA native and 0.5 mA pfet
     - 2.75 uV (native), 0.79 uV (pfet)
     - under 0.03%
   * - replica, 1.25 uA on the 15.3 ohm x line
     - 19.1 uV
     - 0.20%

The straps carry 20 mA peak. The kit's technology LEF gives current density at 90 C, and the script derates it to 105 C by Black's equation with 0.9 eV and an exponent of 2 (a factor of 0.565). These two values are the script's assumption, not the kit's.

.. list-table::
   :header-rows: 1

   * - strap
     - layers
     - width
     - limit at 105 C
   * - vin plate
     - metal 3 and 4
     - 27.2 um
     - 209 mA
   * - vout plate
     - metal 3 and 4
     - 44.2 um
     - 340 mA
   * - vss plate
     - metal 3 and 4
     - 18.5 um
     - 142 mA
   * - unit source or drain stripe (0.1 mA a unit)
     - metal 1
     - 0.26 um
     - 0.4 mA

Every bench simulates the core from Magic's capacitance extraction, with each side's 200 primary units merged into one instance with mult = 200 and m = 200 by tools/merge_extracted.py, so that the primary keeps the mismatch of 200 units and a run stays near the schematic's time. The replica, the dummies and every parasitic capacitor stay as extracted. The replica's x diffusion is broken off its neighbour, so its x side has a short diffusion that the primary's units do not have. The extraction cannot show the stress this causes.

Crossings
---------

make crossings runs the shortest bench of each block once, outside CI, at the crossings of process, supply, temperature and passives that the locked corners leave out: ss at 105 C and 1.65 V (ss_hot), ff at -40 C and 1.65 V (ff_cold_low_supply), ss at -40 C and 1.95 V (ss_cold_high_supply), ss at -40 C and 1.65 V with resistors and capacitors low (ss_cold_low_rc), and ff at 105 C and 1.95 V with resistors and capacitors high (ff_hot_high_rc). The loop bench covers the bias, the OTA, the level shifter and the output stage, the trip, delay and conveyor benches cover the sensing chain, the system bench covers the detector, the driver, the power switches and the divider, and the disable and start-up benches cover the pull-down, the soft start and the devices' ratings through the wake. The figures below come from one run of make crossings on this tree. benches/crossings.toml names no layout, so these runs simulate natrail_core from its schematic, unlike the sign-off. Trip points are nominal, with no mismatch.

.. list-table::
   :header-rows: 1

   * - crossing
     - loop margin at 0 and 15 mA
     - conveyor margin
     - trips, range 0 (upper, lower)
     - trips, range 1 (upper, lower)
     - vout, ripple, efficiency, range 0
     - disabled vout and vin's current
     - start-up at 0 and 15 mA, peak
   * - ss_hot
     - 65.4 and 66.0 deg
     - 59.7 deg
     - 1.00, 1.13
     - 1.01, 1.18
     - 1.1010 V, 15.3 mV, 82.0%
     - 0.223 V, 72 uA
     - 4.34 and 4.39 us, 4.9 mV
   * - ff_cold_low_supply
     - 50.2 and 53.0 deg
     - 50.1 deg
     - 0.99, 1.10
     - 0.99, 1.14
     - 1.1006 V, 14.5 mV, 83.4%
     - 0.103 V, 83 uA
     - 3.11 and 3.12 us, 6.8 mV
   * - ss_cold_high_supply
     - 62.2 and 69.9 deg
     - 47.8 deg
     - 0.98, 1.08
     - 0.99, 1.11
     - 1.1012 V, 16.4 mV, 80.9%
     - 0.062 V, 74 uA
     - 4.15 and 4.19 us, 7.5 mV
   * - ss_cold_low_rc
     - 42.8 and 52.9 deg
     - 47.2 deg
     - 1.03, 1.14
     - 1.03, 1.20
     - 1.1014 V, 16.7 mV, 83.5%
     - 0.058 V, 74 uA
     - 3.05 and 3.06 us, 6.7 mV
   * - ff_hot_high_rc
     - 69.2 and 67.2 deg
     - 56.9 deg
     - 0.94, 1.00
     - 0.93, 0.93
     - 1.1021 V, 14.3 mV, 77.6%
     - 0.269 V, 101 uA
     - 4.55 and 4.60 us, 7.1 mV

The whole circuit regulates at every crossing, and the disabled rail keeps 81 mV below its 0.35 V row at ff_hot_high_rc with the rated switches' leakage. The linear loop's zero-load margin with 20 pF outside misses its row at ss_cold_low_rc with 42.8 degrees, because the low MIM capacitance lifts the crossover to 29 MHz. More Miller capacitance would lower the crossover at every corner and take the ripple at ff_hot past its 20 mV, so the case is listed in signoff/pending. The start-up bench's ratings miss at the two crossings with a 1.95 V supply (-0.13 V at ss_cold_high_supply and -0.28 V at ff_hot_high_rc), for the reasons of Power stage and device ratings, and its junctions' forward bias misses at every crossing. The switching frequency in range 0 falls to 2.2 MHz at ss_hot, where the chain takes 66 ns at the upper trip.

Run time
--------

.ci/run in a fresh clone of commit ca89c32 with an empty HOME took 1247 s on this 8-core machine and 122.7 CPU-minutes in all (119.6 user and 3.2 system), as its closing lines print, against 30 minutes and 180 CPU-minutes. The simulations of signoff/natrail.toml took 907 s and its faults 202 s, and the checks of signoff/natrail_core.toml printed 32 s (extraction), 36 s (DRC), 33 s (LVS), 54 s (its row) and 38 s (its fault). The same .ci/run of the previous tree (aeeb476, whose circuit is that of 296f243) on this machine, run after this tree's with only short scripts running beside it, took 1088 s and 101.7 CPU-minutes (99.0 user and 2.7 system), with 760 s for the simulations and 184 s for the faults. The ripple row with no capacitance outside adds six whole-circuit runs, about 7 CPU-minutes. The rest is a slower run of most benches, from none (shutdown) to 23% (trim) in the whole-circuit benches and about 13% in the loop and trip benches, which the change does not touch, so part of it is the machine's own spread between the two runs.

The table gives each bench's analysis time a run, with ngspice on one thread a run and the extracted core, from the logs of both runs. Every whole-circuit bench keeps every node at the solver's own points for the ratings, and solves with KLU. The flow bench runs OpenROAD and the logic bench Icarus besides, which the table leaves out.

.. list-table::
   :header-rows: 1

   * - bench
     - runs in the sign-off
     - mean analysis a run (s)
     - longest (s)
     - mean and longest, previous tree (s)
   * - system
     - 3
     - 92
     - 93
     - 87 and 97
   * - ripple
     - 12 (6 before)
     - 72
     - 84
     - 65 and 72
   * - efficiency
     - 6
     - 72
     - 75
     - 64 and 72
   * - step
     - 6
     - 58
     - 66
     - 47 and 49
   * - startup
     - 9
     - 68
     - 82
     - 60 and 76
   * - shutdown
     - 6
     - 55
     - 63
     - 55 and 60
   * - idle
     - 1
     - 16
     - 16
     - 13 and 13
   * - disable
     - 3
     - 0.5
     - 0.5
     - 0.5 and 0.6
   * - loop
     - 6
     - 3.6
     - 4.8
     - 3.2 and 4.2
   * - conveyor
     - 3
     - 1.2
     - 1.5
     - 1.3 and 1.5
   * - trip
     - 120
     - 2.2
     - 3.6
     - 1.9 and 2.5
   * - trim (9 whole-circuit runs each)
     - 15
     - 144
     - 166
     - 117 and 127
   * - model (block benches, the model and one whole-circuit run)
     - 6
     - 145
     - 152
     - 136 and 142
   * - logic (the d_cosim run)
     - 1
     - 1.8
     - 1.8
     - 1.6 and 1.6

Each whole-circuit run solves its operating point with the comparator held low by .ic and without uic, so the inductor ramps from zero.

Pending rows
------------

signoff/pending lists each row that the sign-off run does not meet, with its figure, and the runs outside CI that miss a bound.

.. list-table::
   :header-rows: 1

   * - row
     - figure on the extracted core (sign-off run of ca89c32)
     - reason
   * - trip_low, 0.7 to 1.3 of the lower window edge
     - 0.53 to 1.45, 11 of 120 samples outside, 10 of them in range 1. The core's own configuration, at tt, reads 0.76 to 1.37 with 3 of 40 outside
     - the replica unit's own mismatch is 10 to 18% of the lower trip of range 1 at 0.6 mA of class-AB quiescent (Trip points), and three recorded attempts (Design failures) left samples outside
   * - switching_frequency_range0 (the project's row), 4.2 to 7.8 MHz at 1.8 V
     - 2.47 to 3.06 MHz
     - the sensing chain decides in 49 to 71 ns with the feed-forward out, the driver adds 4 to 7 ns, and the feed-forward's lead in operation is 16 to 23 ns
   * - switching_frequency_range1 (the project's row), 8.4 to 15.6 MHz at 1.8 V
     - 2.29 to 3.15 MHz
     - the chain takes 60 to 92 ns, and the feed-forward of range 1 is held under its window's bound of about 20 ns and leads by 9 to 11 ns in operation
   * - device_ratings on the system, ripple, step, start-up, re-enable and shutdown benches (the project's rows), 0 V of margin
     - -0.12 to -0.28 V at ff_hot, and -0.003 and -0.008 V in the start-up and re-enable at tt
     - at a 1.95 V input the die's supply rings above the 1.8 V devices' rating at every edge, the detector's bias stack and the range switch of natrail_bias are kicked past the rails at the wake at ff_hot, and natrail_core's output inverter sees 1.958 V at enable (Power stage and device ratings)
   * - junction_forward on the system, step, start-up, re-enable and shutdown benches (the project's rows), 0 V of margin
     - -0.28 to -0.74 V
     - the detector's replica string follows sw below vss at some edges, ng and pg are coupled past their rails by sw's edges against the 5 V devices' 0 V, and the core's replica well on vout is forward-biased while the core wakes
   * - crossing_phase_margin, 45 degrees, outside CI
     - 42.8 degrees at ss, -40 C, 1.65 V with resistors and capacitors low (make crossings on this tree)
     - the low MIM capacitance lifts the crossover to 29 MHz, and more Miller capacitance would take the ripple at ff_hot past 20 mV
   * - loop with 50 to 200 pF outside, outside CI
     - 42.2, 29.3 and 14.8 degrees at zero load at ff_hot (make loop_capacitance, an earlier tree)
     - the datasheet allows 0 to 20 pF outside, and compensation for more is later work

sign-off's reports of signoff/natrail.toml label every row as judged on the schematic, although each run's netlist (cells.spice in its folder) holds the merged extraction of natrail_core, and the datasheet gives those figures as from the extracted core. doc/failures.rst keeps the failures met in the design.

