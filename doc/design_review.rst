Design review
=============

The plan was reviewed before any design work, and a second review of the plan and the specification followed. Each serious finding has a test or run that covers it. The table keeps the failing case, its severity, the fix and where the fix is checked.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - Range 1 at 15 mA and ff_hot. A mean linear current of 0.65 mA and a crossover of 8 to 12 MHz leave 32 to 80 ohm of output impedance at the switching frequency, so the ripple reaches 22 to 47 mV.
     - serious
     - The loop is sized by gm_o times f_c, and the crossover is placed near 22 MHz.
     - ripple row in both ranges at every corner, with 20 pF and with no capacitance outside the IP; the loop bench prints Z_out at 6.1 and 12.2 MHz.
   * - R2
     - Zero load with a large output capacitor. The output pole near 26 MHz and the gn and divider poles leave 18 to 43 degrees of phase margin.
     - serious
     - 10 pF on chip plus 20 pF allowed for pad, board and load, a class-AB quiescent of about 0.6 mA, followers of 150 uA on gn and gp, and a divider whose feed-forward capacitor cancels its pole.
     - phase_margin row at 0 and 15 mA, each run with 0 and 20 pF of external capacitance.
   * - R3
     - Lower trip point of range 1 at ss_cold with small replica units. Sigma of 13 to 18% puts the worst of 20 samples near the 30% limit.
     - serious
     - Replica units at 49.5 um2 (native) and 15 um2 (pfet_01v8_lvt), conveyor pair of 40 um2 each, and the primary's mismatch scaled by its 200 units.
     - trip rows with 20 samples at every corner, judged on the schematic until the core is drawn.
   * - R4
     - A conveyor with no standing bias cuts off its x input each cycle, the chain takes about 40 ns and the frequency falls to 3 to 5 MHz.
     - serious
     - A standing bias of 5 uA on each side of the conveyor, subtracted from z by a matched leg. Trip points come from a static two-way ramp. The chain still takes 27 to 41 ns at tt, so a feed-forward network subtracts 30 ns of the sensed current's slope.
     - trip bench as a slow two-way ramp; make delay prints the chain's own delay; the system bench prints the switching frequency and the delay left after the feed-forward.
   * - R5
     - en falls right after the step back with 14 mA in the inductor. Both switches open and the output capacitor charges to several volts. At en rising the driver runs before the comparator is biased.
     - serious
     - At en falling the PMOS opens at once, the NMOS stays under the zero-current detector, and active keeps the bias on until 0.35 us after the detector has latched. The driver waits for ready.
     - make shutdown, recorded in the datasheet; the startup bench prints when ready rises after en and how often the power PMOS turned on before it (0.88 us and none at tt).
   * - R6
     - Inductor return current through metal shared with the y tap shifts the lower trip of range 1 by 14%.
     - serious
     - The inductor return and the load join vout outside the core, and y taps the array's source bus at its centroid.
     - the layout script's printed bus resistance and trip error (under 0.02% of the lower trip of range 1), in the datasheet; trip rows on the extracted core.
   * - R7
     - The delay budget omitted the output node's own lag.
     - minor
     - Included.
     - make delay, with the output capacitor and 20 pF outside in place.
   * - R8
     - An initial inductor current needs uic, which skips the operating point.
     - minor
     - Every whole-circuit run solves its operating point with the comparator's gain stage held high by .ic, so the comparator output starts low and the inductor ramps from zero.
     - CPU time of each whole-circuit run, in the datasheet.
   * - R9
     - A zero-current detector aimed at 0 to 1 mA trips late and restarts the negative-current limit cycle.
     - minor
     - It trips at 1 to 3 mA and is latched until the next PMOS-on.
     - idle row; the step bench after the step back.
   * - R10
     - A csb edge with no frame loads an unreset shift register.
     - minor
     - The shift register resets to the reset frame.
     - logic rows. The configuration register is not built yet, so this stays listed.

Findings of the review of the first build
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - D1
     - Lower trip of range 1 with 0.6 mA of class-AB quiescent. The replica unit's own mismatch gives 11 to 15% sigma of the trip before the conveyor and comparator count, and the first build's samples gave 18 to 22%.
     - serious
     - The quiescent stays near 0.6 mA for the phase margin. Every other term of the trip budget is brought toward its bound, and the budget is tabled in the datasheet with each term at each corner.
     - trip rows with 20 samples at every corner; the datasheet's trip budget and sample statistics. Range 1's lower trip stays listed after three attempts.
   * - D2
     - A feed-forward of 40 to 45 ns in range 1 steps the comparator's input by more than the 0.75 mA window, so the comparator flips straight back after each edge.
     - serious
     - The feed-forward is switched by range, 36 ns in range 0 and 15 ns in range 1, each under its window's bound. The z copy has a current gain of 2 and the decision nodes are clamped to one threshold of each other.
     - switching_frequency_range0 and switching_frequency_range1 at every corner; the system bench prints the delay left after the feed-forward.
   * - D3
     - An extraction with 400 separate output units makes every run 2 to 4 times slower, and merged with m alone the primary takes one mismatch draw at a single unit's sigma.
     - serious
     - The simulated netlist carries the primary as one instance a side with mult = 200 and m = 200, made from Magic's extraction by a short script.
     - CPU of each bench before and after, in the datasheet; the sign-off run's time.
   * - D4
     - A model with the chain's lag and no feed-forward runs 33 to 57% slow.
     - serious
     - The model carries the feed-forward of each range as a term of its own.
     - model_fsw in both ranges. The model is not built yet, so this stays listed.
   * - D5
     - The conveyor's loads and the x and z sinks were left out of the trip budget and give 15 to 19% of the lower trip of range 1.
     - serious
     - Long lvt loads of 288 um2, sinks of 64 um2 at W/L = 4 and a standing bias of 2.5 uA. Both terms stand in the trip budget.
     - trip rows as in D1; the conveyor's own loop is a row (conveyor_phase_margin), because the larger devices move its poles.
   * - D6
     - At zero load after the step back the switch node rings near 6 MHz for tens of microseconds and puts about 12 mV on vout.
     - minor
     - A damping switch of about 1.5 kohm from sw to vout closes while both switches rest after the detector has latched.
     - the project's row ring_at_rest (at most 5 mV from 6 to 8 us on the step bench); make shutdown and the startup row with the switch in.
   * - D7
     - The class-AB quiescent flows along the vout bus that the y tap shares and moves the lower trip of range 1 by 0.5 to 0.9%.
     - minor
     - The layout script computes the drop from both the linear and the quiescent current.
     - the layout script's printed figures, in the datasheet.
   * - D8
     - The replica's pfet has its well at x, so it cannot share the primary's well at the array's centre.
     - minor
     - The replica's well is tied to vout, in the schematic and the layout.
     - LVS of the core and the trip rows.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - case
     - failing case
     - fix
     - test or run and status
   * - S1
     - en falls with 1 to 3 mA left in the inductor after the detector trips. With the bias off, that current charges vout through the NMOS body diode.
     - active stays high for at least 0.2 us after en is low and the zero-current latch is set.
     - make shutdown, recorded in the datasheet.
   * - S2
     - The trip budget left out the mismatch of the conveyor's standing bias and the subtracting leg.
     - The x source and the two subtracting sources are one common-centroid group of 128 um2 units at 2.5 uA. Both terms stand in the trip budget of the datasheet.
     - trip rows with 20 samples at every corner. Open: the lower trip of range 1 misses in some samples and is listed in signoff/pending.
   * - S3
     - Pad, board and load capacitance on vout lowers the output pole and takes the phase margin below 45 degrees.
     - 20 pF is allowed outside the IP. natrail_cout is 10 pF, and the loop, ripple and step benches carry the 20 pF.
     - loop bench at 0 and 20 pF of external capacitance, which prints the lower margin.
   * - S4
     - Range 1 switches near 7 MHz, not 12 MHz, because the loop delay widens the window. No row shows it.
     - A feed-forward from the driver's PMOS-on node into the z cascode subtracts the sensed current's slope times 36 ns in range 0 and 15 ns in range 1. The static trip points do not move, since the feed-forward blocks its mean and rests while the switches rest.
     - the project's rows switching_frequency_range0 (4.2 to 7.8 MHz) and switching_frequency_range1 (8.4 to 15.6 MHz) on the efficiency bench at every corner.

Findings of the review of the second build
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - A2
     - The benches tied the die's ground to the bench's ground while vin had a bond wire. With a 1 nH, 0.05 ohm ground wire and the load on the die's ground, the ripple measured against that ground is 23.4 mV at tt in range 0 and 26.7 mV at ss_cold in range 1.
     - serious
     - Two ground pins. vss serves the analog blocks and pgnd the power NMOS and the driver's last stages, each on its own 1 nH, 0.05 ohm bond wire. The load and its 20 pF sit between vout and the die's vss. The board model gives each pad its capacitance and the die a damped path to the board.
     - ripple, step, loop, idle, efficiency and trim rows on the two-ground board, with the ripple taken against the die's vss in both ranges at every corner.
   * - P2
     - With the vin decoupling moved to pgnd, the analog supply has no local capacitor and the ripple triples.
     - serious
     - The decoupling and its damper stay between vin and vss. The substrate link between the grounds is a resistor in the top-level netlist, 500 ohm from the planned distance between the power switches and the core.
     - ripple row as for A2; make substrate gives the ripple with the link at 10 ohm, 500 ohm and open.
   * - A3
     - en low, no load, ff_hot. The power PMOS leaks into vout, which rises to 1.21 V, and the conveyor's error node, with no clamp, lets the sinks and z cascodes draw 0.56 mA from vin.
     - serious
     - The core clamps its error and sink-drive nodes while active is low, and a pull-down holds vout while disabled (P1).
     - the project's rows disable_vout and disable_input_current at every corner; make shutdown at every corner.
   * - P1
     - Holding vout at vss while disabled turns the native array on, since its gate is clamped to vss. vin then supplies 0.9 to 42 mA over the corners.
     - serious
     - natrail_pulldown sinks a limited current from vout while active is low, from a bias of its own, so vout settles where the native array's leakage balances it.
     - disable_vout and disable_input_current as for A3; make disable gives the current with vout shorted to vss and with a load left on the disabled rail.
   * - E1
     - At enable the saturated OTA drives the native array fully on until it recovers, and vout peaks at 1.47 to 1.60 V. The start-up row reads only the settling time.
     - serious
     - natrail_softstart ramps the OTA's reference from vss after each enable and resets it while active is low.
     - the project's rows startup_peak (0 and 15 mA), startup_reenable and startup_reenable_peak (en toggled low and high again at 15 mA) at every corner, beside the start-up row.
   * - A4
     - The loop bench at zero load with 50, 100 and 200 pF outside gives 42, 29 and 14.5 degrees at ff_hot.
     - moderate
     - The datasheet allows 0 to 20 pF outside. Compensation for up to 200 pF is later work.
     - make loop_capacitance, recorded in the datasheet. No row yet.
   * - A1
     - 15 mA, ff_hot, range 0. In each dead time the NMOS's body diode holds sw near -0.67 V, so the 1.8 V power PMOS sees 2.64 V from drain to source and from drain to gate, against its rating of 1.95 V. At vin = 1.95 V any diode conduction breaks the rating, whatever the dead time.
     - serious
     - The power switches, the drivers' last stages, the sense inverters of pg and ng, the detector's replica and the damping switch are the kit's 5 V devices (2048 PMOS and 442 NMOS fingers of 5 um for 1.80 ohm each at ss, -40 C, 1.65 V and 50 mV across).
     - the project's rows device_ratings on the system, ripple, step, start-up, re-enable and shutdown benches at every corner; switch_resistance_high and switch_resistance_low.
   * - A5
     - natrail_power holds 500 plates of 22 by 22 um of MIM, 3.5 times the core, and the datasheet gave only the core's area.
     - moderate
     - The decoupling was sized again with the rated switches and the slow PMOS turn-on. 150 pF in all would hold the ripple, but 500 pF sets the die supply's ring, so it stays until the 1.8 V blocks have a filtered supply. The ground capacitor is 50 pF. tools/area.py gives the whole IP's area, the core as drawn and the other blocks estimated from their devices.
     - the ripple row at every corner in both ranges; the datasheet's area table.

Findings of the review of the third build
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - N1
     - 15 mA, range 0, every PMOS turn-on. The charge that lifts sw leaves through the NMOS's junction into pgnd and can return to vss only through both ground wires, so pgnd rings against vss from -0.98 to +0.65 V near 2 GHz at ff_hot, and the devices on pgnd see about 2.9 V.
     - serious
     - 50 pF of cap_mim_m3_1 through 4 ohm from pgnd to vss in natrail_power returns the charge on the die, the PMOS turns on over about 4 ns, and every device on pgnd or its edge is a 5 V device.
     - the project's rows ground_bounce (300 mV) and device_ratings on the system, step, start-up, re-enable and shutdown benches at every corner.
   * - N2
     - Re-enable at 15 mA, ss_cold and ff_hot. natrail_lshift's clamps let go with active while the OTA's output was held until ready, vout stepped to 0.47 V, and gp rose to vin + 0.30 V at ss_cold and 2.04 V at ff_hot.
     - moderate
     - The level shifter's clamps are released by ready.
     - device_ratings_reenable and the start-up rows at every corner.
   * - N3
     - The soft start's 505 kohm stays in series with the reference after the ramp. Its noise, about 91 nV/rtHz at 27 C, reaches vout times 1.1/0.6 up to about 260 kHz, about 110 uV rms, seven times the OTA pair's own floor. The density is 4kTR at 27 C, and no .noise run was made.
     - minor
     - No fix. No row of the specification covers noise. If one is set, the resistor is bypassed once the ramp has settled.
     - none

Findings of the review of the fourth build's plan
-------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - V1
     - Rated switches carry about 13 pF (PMOS) and 3 pF (NMOS) of gate and about 6.7 pF on sw. With a fast PMOS turn-on the ripple at 15 mA reached 24.5 mV at ff_hot, from spikes at the turn-on.
     - serious
     - pg falls in about 4 ns and rises in about 1.5 ns, so the PMOS turns on slowly and off quickly, and tools/size_switch.py budgets the switches' resistance, gate charge and buffers.
     - the ripple row at every corner in both ranges.
   * - V2
     - The power NMOS's body diode takes sw to -0.56 to -0.79 V in every dead time by design, so a ratings row that reads body to source against the kit's range fails at every edge.
     - moderate
     - The ratings measurement leaves each diffusion on sw out of its device's body figures and holds sw itself at or above -0.8 V against pgnd and at most 0.8 V above vin. Every other junction keeps the kit's range.
     - the project's rows junction_forward on the system, step, start-up, re-enable and shutdown benches at every corner.
   * - V3
     - With rated switches and 100 pF through 2 ohm between the grounds, pgnd minus vss reached -203 to +363 mV at ff_hot, and vin minus pgnd 2.17 V, over the 1.8 V devices' rating for driver stages left on pgnd.
     - moderate
     - The driver's last stages on pgnd are 5 V devices, and the PMOS's slow turn-on and the 50 pF ground capacitor keep pgnd within about 100 mV of vss.
     - ground_bounce and device_ratings at every corner.

