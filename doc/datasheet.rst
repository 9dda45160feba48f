natrail datasheet
=================

Design
------

natrail regulates a 1.1 V rail with two paths in parallel. The linear path is a PMOS-input Miller OTA, a level shifter and a class-AB source-follower output, closed through a resistive divider to a 0.6 V reference. The switching path is a power PMOS and NMOS driving an off-chip 47 uH inductor (3 ohm) from the same rail. A 200:1 replica of the output stage, held at the output voltage by a current conveyor, senses the linear stage's current, and a hysteretic current comparator turns the power PMOS on when that current rises through the upper window edge and off when it falls through the lower edge. The inductor then carries the load's DC current, and the linear stage only supplies the triangular difference, which keeps the ripple low and the efficiency high.

The output stage is a native nfet_03v3_nvt high side (200 units of 55 um by 0.9 um) and a pfet_01v8_lvt low side (200 units of 30 um by 0.5 um) with its well on vout. The native's threshold near zero lets it source 15 mA from a 1.65 V input at ss and -40 C, and the lvt low side can sink the whole inductor current on the step back with its gate above vss. The replica is one more instance of each unit.

The level shifter drives gn and gp from the OTA output through two followers of 26 output units each, a pfet_01v8_lvt up to gn and a native down to gp, each carrying 150 uA. The translinear loop through the followers and the output devices sets about 0.6 mA of class-AB quiescent current, and the followers' conductance puts the gn and gp poles near 80 MHz by the sizing script's estimate.

The conveyor holds x on vout with a cascoded nfet error amplifier, an lvt level-shifting follower, and three matched cascoded sinks for x, y and z. Each side carries a standing bias of 5 uA from pbias, so x can sink and source, and a matched source subtracts the bias from z. The comparator is a cross-coupled pfet_01v8_lvt decision pair whose cross devices are twice the diode devices, which sets its trips at twice and half the reference current (VLSI Hybrid DC-DC Regulator, Section II.D, Eq. 3 and 4). A differential gain stage and an inverter give cmp.

The sensing chain takes 27 ns to decide at the upper edge and 32 ns at the lower edge of range 0 at tt, and 38 and 41 ns in range 1, where its currents are half as large. Over the corners it takes 18 to 50 ns, the longest at the upper edge of range 1 at ss_cold (make delay, schematic). A feed-forward network of 313 kohm and 6.4 pF from the driver's PMOS-on node into the z cascode subtracts the sensed current's slope times 30 ns, because that node's swing about its mean is the inductor voltage. The capacitor blocks the mean, and the node rests low while the switches rest, so the static trip points do not move.

The zero-current detector is a common-gate comparator on sw while the NMOS conducts. The driver latches its decision until the next PMOS-on, so at light load the converter rests and the linear stage is the regulator. The driver has 1.2 to 2 ns of dead time in both directions, and tapered buffers of four stages to pg and three to ng.

The divider is a 100 kohm res_high_po string with 16 taps of 0.5% of vout, selected by a four-level nfet tree mux. Code 8 gives 1.1 V. Its feed-forward and shunt capacitors cancel the divider pole and set the loop's crossover near 22 MHz. natrail_cout is 10 pF of cap_mim_m3_1. natrail_power carries 100 pF of cap_mim_m3_1 across vin and vss as local decoupling, and 300 pF more through 2 ohm of res_generic_po, which damps the ring of the decoupling with the vin bond wire.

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

At 15 mA, tt and 1.8 V the converter switches at 5.7 MHz in range 0 and 8.4 MHz in range 1, and the inductor carries 92% and 96% of the load (efficiency bench of the sign-off run, schematic). The product of window and frequency is fixed by the inductor (An Efficient CMOS LDO-Assisted DC/DC Buck Regulator, Section II, Eq. 3 to 5), so the narrower window of range 1 switches faster.

Below about 2 mA of load the zero-current detector holds the NMOS off once the inductor current has fallen to 1 to 3 mA, and the converter rests between bursts.

At en rising, natrail_bias starts first and the driver is released once ready rises, 0.88 us after en at tt with no PMOS turn-on before it (startup bench, schematic). At en falling the PMOS opens at once, the NMOS freewheels until the zero-current detector latches, and active keeps the bias, the linear stage and the detector on for 0.35 us more before the bias turns off.

The loop is stable with 0 to 20 pF of pad, board and load capacitance on vout outside the IP. Every bench places 20 pF there, and the loop bench runs with 0 and 20 pF and reports the lower margin.

Production trim
---------------

Read the mean output at 1.8 V, 7.5 mA and 27 C with the reset code 8. The code is then 8 - round((reading / 1.1 - 1) / 0.005), held within 0 to 15, and it is kept for every supply, load and temperature. measure/trim.py does the same on the transistors, and prints the reading, the error before trim and the code.

Shutdown
--------

make shutdown runs the shutdown bench at tt, 1.8 V and range 0, from the schematic. Case 0 opens en at 5 us at 15 mA. Case 1 steps the load back to zero at 5 us and opens en 0.2 us later. The limits are those of the design review's R5: vout within 1.1 V +/- 10% and sw within -0.8 V and vin + 0.8 V.

.. list-table::
   :header-rows: 1

   * - case
     - inductor current at en falling
     - highest vout
     - sw range
     - active falls after en
   * - 0
     - 14.0 mA
     - 1.107 V
     - -0.74 to 2.23 V
     - 0.79 us
   * - 1
     - 9.1 mA
     - 1.154 V
     - -0.74 to 2.24 V
     - 0.59 us

Run time
--------

Analysis time of one run of each bench, from the run logs of the sign-off run of this tree that .ci/run makes on 8 cores, with ngspice on one thread a run. The rows took 922 s and the whole of .ci/run 928 s.

.. list-table::
   :header-rows: 1

   * - bench
     - runs in the sign-off
     - mean analysis time a run (s)
     - longest (s)
   * - system
     - 3
     - 78
     - 91
   * - ripple
     - 6
     - 79
     - 96
   * - efficiency
     - 6
     - 87
     - 98
   * - step
     - 6
     - 58
     - 84
   * - startup
     - 6
     - 63
     - 105
   * - idle
     - 1
     - 9
     - 9
   * - loop
     - 6
     - 1
     - 1
   * - trip
     - 120
     - 18
     - 23
   * - trim (9 whole-circuit runs each)
     - 15
     - 177
     - 236

Each whole-circuit run solves its operating point with the comparator held low by .ic and without uic, so the inductor ramps from zero.

Known limits
------------

Range 1 switches at 8.3 MHz at ss_cold, under the project's row of 8.4 MHz, because its sensing chain takes 36 to 50 ns there and the feed-forward offsets 30 ns. The core is not drawn, so the rows that the specification judges on the extracted core (ripple, deviation and trip points) are held to the schematic. The trip rows miss in some mismatch samples, because the conveyor pair and the decision pair are sized for speed rather than for the mismatch budget. The behavioural model, the configuration register natrail_ctrl and its flow are not built yet. signoff/pending lists each open item with its reason, and doc/failures.rst keeps the failures met in the first cut.
