natrail datasheet
=================

Design
------

natrail regulates a 1.1 V rail with two paths in parallel. The linear path is a PMOS-input Miller OTA, a level shifter and a class-AB source-follower output, closed through a resistive divider to a 0.6 V reference. The switching path is a power PMOS and NMOS driving an off-chip 47 uH inductor (3 ohm) from the same rail. A 200:1 replica of the output stage, held at the output voltage by a current conveyor, senses the linear stage's current, and a hysteretic current comparator turns the power PMOS on when that current rises through the upper window edge and off when it falls through the lower edge. The inductor then carries the load's DC current, and the linear stage only supplies the triangular difference, which keeps the ripple low and the efficiency high.

The output stage is a native nfet_03v3_nvt high side (200 units of 55 um by 0.9 um) and a pfet_01v8_lvt low side (200 units of 30 um by 0.5 um) with its well on vout. The native's threshold near zero lets it source 15 mA from a 1.65 V input at ss and -40 C, and the lvt low side can sink the whole inductor current on the step back with its gate above vss. The replica is one more instance of each unit.

The level shifter drives gn and gp from the OTA output through two followers of 26 output units each, a pfet_01v8_lvt up to gn and a native down to gp, each carrying 150 uA. The translinear loop through the followers and the output devices sets about 0.6 mA of class-AB quiescent current, and the followers' conductance puts the gn and gp poles near 80 MHz by the sizing script's estimate.

The conveyor holds x on vout with a cascoded nfet error amplifier (a 40 um by 4 um pair and 24 um by 12 um lvt loads), an lvt follower, and long sinks of 64 um2 for x and for z, each with an lvt cascode whose gate is on vout. The x side carries a standing bias of 2.5 uA from pbias, so x can sink and source, and z is a copy of two units, so the comparator sees twice the replica's current. Two matched sources subtract the standing bias from z. The replica's low side has its well on vout, like the primary's. The comparator is a cross-coupled pfet_01v8 decision pair whose cross devices are twice the diode devices, which sets its trips at twice and half the reference current (VLSI Hybrid DC-DC Regulator, Section II.D, Eq. 3 and 4). The reference leg carries 10 uA in range 0 and 5 uA in range 1. Two diode-connected lvt nfets clamp the decision nodes to about one threshold of each other, so the off node does not rest near vin. A differential gain stage and an inverter give cmp.

The feed-forward network from the driver's PMOS-on node into the z cascode subtracts the sensed current's slope times 36 ns in range 0 and 15 ns in range 1, each under its window's bound of window times L over vin. Its string is 313 kohm, and range 0 shorts 182 kohm of it. The capacitor blocks the mean, and the node rests low while the switches rest, so the static trip points do not move.

The zero-current detector is a common-gate comparator on sw while the NMOS conducts. The driver latches its decision until the next PMOS-on, so at light load the converter rests and the linear stage is the regulator. The driver has 1.2 to 2 ns of dead time in both directions, and tapered buffers of four stages to pg and three to ng.

After the detector has latched, the inductor would ring with the switch node's 3.4 pF near 12 MHz for tens of microseconds. A damping switch of 3.8 kohm from sw to vout (res_high_po in series with a native nfet and an lvt pfet) is armed by the driver while both switches rest, and a latch in natrail_power closes it once sw has risen near vout, where it carries almost no current. It opens with the next PMOS request. Its resistance is sqrt(L/C) of the switch node, a Q of about 1.

The divider is a 100 kohm res_high_po string with 16 taps of 0.5% of vout, selected by a four-level nfet tree mux. Code 8 gives 1.1 V. Its feed-forward and shunt capacitors cancel the divider pole and set the loop's crossover near 22 MHz. natrail_cout is 10 pF of cap_mim_m3_1. natrail_power carries 200 pF of cap_mim_m3_1 across vin and vss as local decoupling, and 300 pF more through 2 ohm of res_generic_po, which damps the ring of the decoupling with the vin bond wire. The drawn core couples vin to vout by about 1 pF between its plates, which is why the decoupling is 200 pF rather than 100 pF.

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
     - substrate and every NMOS source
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

Operation
---------

At 15 mA, tt and 1.8 V the converter switches at 2.96 MHz in range 0 and 2.88 MHz in range 1, and the inductor carries 90% and 92% of the load (efficiency bench of the sign-off run, extracted core). The product of window and frequency is fixed by the inductor (An Efficient CMOS LDO-Assisted DC/DC Buck Regulator, Section II, Eq. 3 to 5), so the narrower window of range 1 would switch faster. The sensing chain's delay widens each window, and it now takes 55 to 80 ns at tt (delay bench, extracted core), so both ranges switch near 3 MHz. The system bench prints the delay left after the feed-forward, 40 and 34 ns at the upper and lower trips of range 0 at tt.

.. image:: plots/switching_range0.png
   :width: 500

.. image:: plots/switching_range1.png
   :width: 500

The plots are drawn by tools/plot_waves.py from the ripple bench of the sign-off run (tt, 15 mA, extracted core). vout steps at each switching edge, where the inductor's slope changes and the linear stage's current turns.

Below about 2 mA of load the zero-current detector holds the NMOS off once the inductor current has fallen to 1 to 3 mA, and the converter rests between bursts.

.. image:: plots/step_range0.png
   :width: 500

The plot shows the 0 to 15 mA step and back at tt in range 0 (step bench of the sign-off run, extracted core). Over the corners and both ranges the output deviates by at most 51.8 mV on the step up and 52.3 mV on the step back.

At en rising, natrail_bias starts first and the driver is released once ready rises, 1.0 us after en at tt with no PMOS turn-on before it (startup bench, extracted core). At en falling the PMOS opens at once, the NMOS freewheels until the zero-current detector latches, and active keeps the bias, the linear stage and the detector on for 0.35 us more before the bias turns off.

The loop is stable with 0 to 20 pF of pad, board and load capacitance on vout outside the IP. Every bench places 20 pF there, and the loop bench runs with 0 and 20 pF and reports the lower margin.

Production trim
---------------

Read the mean output at 1.8 V, 7.5 mA and 27 C with the reset code 8. The code is then 8 - round((reading / 1.1 - 1) / 0.005), held within 0 to 15, and it is kept for every supply, load and temperature. measure/trim.py does the same on the transistors, and prints the reading, the error before trim and the code.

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

The table below gives the mean and sigma of each ratio over the 20 mismatch samples of each corner and range, from the values of the sign-off run of this tree, with the extracted core (tools/trip_statistics.py on its spec/values.csv). The budget's sigma for the lower trip is 8.4 to 10.9% in range 0 and 12.8 to 20.3% in range 1. The samples' sigma of the lower trip is 9.9 to 12.1% in range 0 and 15.5 to 22.7% in range 1, near the budget's given the spread of a sigma from 20 samples (about 16%). On the schematic, the same samples gave 8.1 to 9.2% and 11.6 to 18.0%.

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
     - 0.953
     - 0.043
     - 0.897
     - 1.062
     - 0
   * - upper trip
     - ss_cold
     - 0
     - 20
     - 1.043
     - 0.053
     - 0.962
     - 1.165
     - 0
   * - upper trip
     - tt
     - 0
     - 20
     - 0.987
     - 0.046
     - 0.922
     - 1.097
     - 0
   * - upper trip
     - ff_hot
     - 1
     - 20
     - 0.949
     - 0.066
     - 0.850
     - 1.118
     - 0
   * - upper trip
     - ss_cold
     - 1
     - 20
     - 1.056
     - 0.064
     - 0.961
     - 1.213
     - 0
   * - upper trip
     - tt
     - 1
     - 20
     - 1.003
     - 0.063
     - 0.911
     - 1.160
     - 0
   * - lower trip
     - ff_hot
     - 0
     - 20
     - 0.986
     - 0.121
     - 0.753
     - 1.247
     - 0
   * - lower trip
     - ss_cold
     - 0
     - 20
     - 1.139
     - 0.099
     - 0.931
     - 1.336
     - 1
   * - lower trip
     - tt
     - 0
     - 20
     - 1.070
     - 0.107
     - 0.848
     - 1.298
     - 0
   * - lower trip
     - ff_hot
     - 1
     - 20
     - 0.881
     - 0.227
     - 0.464
     - 1.360
     - 6
   * - lower trip
     - ss_cold
     - 1
     - 20
     - 1.167
     - 0.155
     - 0.830
     - 1.482
     - 3
   * - lower trip
     - tt
     - 1
     - 20
     - 1.050
     - 0.190
     - 0.668
     - 1.450
     - 3

Layout
------

natrail_core is drawn by tools/draw_core.py with gdstk, from the layers and rules of the kit's Magic and KLayout technology files, and measures about 300 um by 230 um (68,700 um2). The native units form one row of 203 fingers, with the replica at the centre and a dummy at each end, and the pfet_01v8_lvt units form a second row below it in one n-well on vout, the replica's well included. Tap columns break each row every 27 um at most. Plates of metal 3 and 4 carry vin over the native row's drains, vout from the native row's sources to the pfet row's sources, and vss below. x runs as one straight line from the pfet replica through the native replica to the conveyor, and y is a metal 3 tongue of the vout plate at the array's centroid, so only the linear current and the class-AB quiescent flow in metal that y shares. The conveyor, the standing-bias sources, the sinks and the decision pair sit above the array's centre in mirrored or common-centroid rows. The core passes Magic's and KLayout's DRC and matches its schematic in netgen (signoff run of signoff/natrail_core.toml).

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
   * - replica, 1.25 uA on the 14.9 ohm x line
     - 18.6 uV
     - 0.19%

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

make crossings runs the shortest bench of each block once, outside CI, at the crossings of process, supply, temperature and passives that the locked corners leave out: ss at 105 C and 1.65 V (ss_hot), ff at -40 C and 1.65 V (ff_cold_low_supply), ss at -40 C and 1.95 V (ss_cold_high_supply), ss at -40 C and 1.65 V with resistors and capacitors low (ss_cold_low_rc), and ff at 105 C and 1.95 V with resistors and capacitors high (ff_hot_high_rc). The loop bench covers the bias, the OTA, the level shifter and the output stage, the trip, delay and conveyor benches cover the sensing chain, and the system bench covers the detector, the driver, the power switches and the divider. The figures below come from one run of make crossings on the schematic, before the core's layout was added to the benches and before the delay bench read the linear current from its own source. Trip points are nominal, with no mismatch.

.. list-table::
   :header-rows: 1

   * - crossing
     - loop margin at 0 and 15 mA
     - conveyor margin
     - trips, range 0 (upper, lower)
     - trips, range 1 (upper, lower)
     - chain delay, range 0 and 1
     - vout, ripple, efficiency, range 0
   * - ss_hot
     - 64.9 and 65.5 deg
     - 59.7 deg
     - 1.01, 1.10
     - 1.03, 1.12
     - 65 and 78 ns up, 53 and 66 ns down
     - 1.1027 V, 16.2 mV, 83.1%
   * - ff_cold_low_supply
     - 49.5 and 52.4 deg
     - 50.1 deg
     - 0.99, 1.07
     - 1.01, 1.08
     - 39 and 48 ns up, 36 and 44 ns down
     - 1.1021 V, 13.9 mV, 84.8%
   * - ss_cold_high_supply
     - 61.5 and 69.3 deg
     - 47.7 deg
     - 0.99, 1.05
     - 1.01, 1.05
     - 43 and 52 ns up, 37 and 46 ns down
     - 1.1026 V, 15.8 mV, 82.8%
   * - ss_cold_low_rc
     - 41.7 and 52.1 deg
     - 47.2 deg
     - 1.04, 1.11
     - 1.04, 1.14
     - 45 and 52 ns up, 35 and 42 ns down
     - 1.1028 V, 15.0 mV, 85.3%
   * - ff_hot_high_rc
     - 69.0 and 67.0 deg
     - 57.6 deg
     - 0.95, 0.97
     - 0.94, 0.87
     - 58 and 70 ns up, 57 and 75 ns down
     - 1.1035 V, 18.0 mV, 78.0%

The whole circuit regulates at every crossing. The linear loop's zero-load margin with 20 pF outside misses its row at ss_cold_low_rc with 41.3 degrees, because the low MIM capacitance lifts the crossover to 29 MHz. More Miller capacitance would lower the crossover at every corner and take the ripple at ff_hot past its 20 mV, so the case is listed in signoff/pending. The switching frequency in range 0 falls to 2.3 MHz at ss_hot, where the chain takes 65 ns at the upper trip.

Shutdown
--------

make shutdown runs the shutdown bench at tt, 1.8 V and range 0, with the extracted core. Case 0 opens en at 5 us at 15 mA. Case 1 steps the load back to zero at 5 us and opens en 0.2 us later. The limits are those of the design review's R5: vout within 1.1 V +/- 10% and sw within -0.8 V and vin + 0.8 V. The figures below are from make shutdown on this tree.

.. list-table::
   :header-rows: 1

   * - case
     - inductor current at en falling
     - highest vout
     - sw range
     - active falls after en
   * - 0
     - 13.1 mA
     - 1.108 V
     - -0.74 to 1.92 V
     - 0.75 us
   * - 1
     - 10.1 mA
     - 1.146 V
     - -0.74 to 1.92 V
     - 0.63 us

Run time
--------

Analysis time of one run of each bench, with ngspice on one thread a run. The schematic column is from a sign-off run of this design before the core was drawn (natrail_power then held 100 pF of decoupling), and the extracted column from the sign-off run of this tree, which simulates the merged extraction. The analysis adds to 124 CPU-minutes with the schematic core and 156 with the extracted core. make signoff, which draws and extracts the core and runs both sign-off configurations, took 1510 s on 8 cores. .ci/run in a fresh clone took 1532 s, 1604 s and 1670 s on 8 cores, and 167, 179 and 188 CPU-minutes in all, in three runs of this design, as its closing lines print. Every run stayed under 30 minutes, but the third exceeded the 180 CPU-minutes that a 2-core machine needs to finish CI within two hours, and the bound is listed in signoff/pending. The trip bench is the place to cut, with 68 CPU-minutes in 120 runs, and the trim bench next, with 50.

.. list-table::
   :header-rows: 1

   * - bench
     - runs in the sign-off
     - mean a run, schematic core (s)
     - mean a run, extracted core (s)
     - longest, extracted core (s)
   * - system
     - 3
     - 107
     - 95
     - 102
   * - ripple
     - 6
     - 72
     - 87
     - 96
   * - efficiency
     - 6
     - 74
     - 91
     - 100
   * - step
     - 6
     - 56
     - 64
     - 71
   * - startup
     - 6
     - 65
     - 81
     - 115
   * - idle
     - 1
     - 10
     - 18
     - 18
   * - loop
     - 6
     - 1
     - 1
     - 2
   * - conveyor
     - 3
     - 1
     - 2
     - 2
   * - trip
     - 120
     - 23
     - 34
     - 48
   * - trim (9 whole-circuit runs each)
     - 15
     - 184
     - 199
     - 237

Each whole-circuit run solves its operating point with the comparator held low by .ic and without uic, so the inductor ramps from zero.

Known limits
------------

The lower trip of range 1 misses its row in 12 of 60 samples on the extracted core, and that of range 0 in one sample at ss_cold (1.34), because the replica unit's own mismatch is 10 to 18% of the lower trip of range 1 (see Trip points). The sensing chain decides in 55 to 80 ns at tt, so both ranges switch near 3 MHz rather than 6 and 12 MHz, under the project's rows switching_frequency_range0 and switching_frequency_range1. The linear loop's zero-load margin is 41.3 degrees at ss, -40 C, 1.65 V with the passives low (see Crossings). sign-off's reports of signoff/natrail.toml label every row as judged on the schematic, although each run's netlist (cells.spice in its folder) holds the merged extraction of natrail_core, and the datasheet gives those figures as from the extracted core. The behavioural model, the configuration register natrail_ctrl and its flow are not built yet. signoff/pending lists each open item with its reason, and doc/failures.rst keeps the failures met in the design.
