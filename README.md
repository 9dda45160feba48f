# natrail

natrail is a linear-assisted hybrid buck regulator for SKY130. A class-AB linear stage holds a trimmed 1.1 V rail for a 0 to 15 mA analog load from a 1.65 to 1.95 V input, over -40 to 105 C. A hysteretic current loop senses the linear stage's current through a 200:1 replica of its output stage and a first-generation current conveyor, and switches an off-chip 47 uH inductor so that the inductor carries the load's DC current. The linear stage is left with a triangular current inside a window of 0.5 to 2 mA (range 0) or 0.25 to 1 mA (range 1). It ships as soft IP: hand-written ngspice netlists, benches and measurement scripts, a gdstk script that draws the core, a Verilog-A behavioural model, and the configuration register natrail_ctrl in SystemVerilog.

```
 vref --> natrail_softstart --reference--(+) natrail_ota --ota_out--> natrail_lshift --gn,gp--> natrail_core ---+--> vout
                                     fb ---(-)      ^                                 primary, 200 units        |
                                      ^             | pbias                           replica, 1 unit -- x      |
                                      |        natrail_bias <-- iref, range, active   conveyor (y = vout), z    |
                                      |             | icmp, ready ------------------> comparator --> cmp        |
                                      |                                                               |         |
                    natrail_divider <-- vout, trim[3:0]     natrail_zcd <-- sw        natrail_driver (pgnd)     |
                                                                 | zero --------------> pg, ng, damp            |
                                                                                              |                 |
                                              natrail_power (PMOS, NMOS on pgnd) --> sw --L 47u, 3 ohm----------+
                                              natrail_cout (10 pF) and natrail_pulldown on vout
```

Below the lower trip the converter rests and the linear stage supplies the load. Above the upper trip the comparator turns the power PMOS on, the inductor current rises and the linear current falls, until the lower trip turns the PMOS off and the NMOS freewheels. The linear stage supplies or sinks the difference at every instant, so vout is held by the linear loop alone. A feed-forward network in the core, switched by range, subtracts part of the chain's own delay from the sensed current. After the detector has latched at light load, a damping switch from sw to vout stops the inductor's ring with the switch node. At enable natrail_softstart ramps the OTA's reference from vss once the bias is ready, so vout rises without overshoot, and while disabled natrail_pulldown holds vout low with a limited current that leaves the native array off. The power switches, and every device that sees sw or pgnd's edge, are the kit's 5 V devices. The power NMOS and the driver's last stages return to pgnd, and every other block to vss, each ground on bond wires of its own, with a damped capacitor between them that returns the PMOS's turn-on charge on the die. Every whole-circuit bench reads each device's terminal voltages against the kit's ratings. doc/datasheet.rst is the IP's reference manual: the design, its ports and conditions of use, the electrical characteristics, the trim procedure, the register map, the behavioural model and the results.

## Results

The figures below come from the sign-off run that .ci/run made in a fresh clone of commit ca89c32, with an empty HOME, and name their bench. That run ended SIGNOFF OPEN for both configurations, with every failing row on the pending list. Every bench simulates natrail_core from its merged Magic extraction (capacitance only) and every other block from its schematic. The sign-off report of signoff/natrail.toml labels its rows "on the schematic" all the same. The worst value over the corners tt, ss_cold and ff_hot is given unless a corner is named. doc/datasheet.rst gives the minimum, typical and maximum of each.

| figure | limit | value | bench, corner |
|---|---|---|---|
| mean vout at 15 mA, reset code, against the die's vss | 1.078 to 1.122 V | 1.101 V at tt, 1.101 to 1.102 V | system, all |
| mean vout after trim, 8 held conditions, 5 mismatch samples | 1.078 to 1.122 V | 1.097 to 1.104 V (error before trim -0.23 to +1.17%) | trim, all |
| ripple at 15 mA, against the die's vss, 20 pF outside the IP | 20 mV | 15.8 to 18.6 mV | ripple, all |
| deviation on the 0 to 15 mA step and back | 120 mV | 51.9 mV up, 55.8 mV back | step, all |
| upper trip over window, 20 mismatch samples | 0.7 to 1.3 | 0.85 to 1.13 | trip, all |
| lower trip over window, 20 mismatch samples | 0.7 to 1.3 | 0.53 to 1.45 (11 of 120 outside, unmet) | trip, all |
| phase margin at 0 and 15 mA, 0 and 20 pF outside | 45 deg | 49.1 deg | loop, all |
| start-up to within 2% | 20 us | 4.22 us | startup, all |
| efficiency at 15 mA, 1.8 V | 70% | 79.3% (81.3% and 81.8% at tt) | efficiency, all |
| zero-load input current | 1.5 mA | 1.07 mA | idle, tt |
| natrail_ctrl bench failures and unknown outputs after reset | 0 | 0 and 0 | logic, once |
| natrail_ctrl setup and hold slack, slow and fast Liberty corners, 5% derate | 0 ns | 4.38, 4.75, 0.98 and 0.30 ns | flow, once |
| natrail_ctrl detailed-route violations | 0 | 0 | flow, once |
| start-up peak above 1.1 V, 0 and 15 mA (the project's row) | 120 mV | 8.2 mV | startup, all |
| re-enable at 15 mA to within 2%, and its peak (the project's rows) | 20 us, 120 mV | 4.21 us, 8.2 mV | startup, all |
| vout and vin's current with en low and no load (the project's rows) | 0.35 V, 150 uA | 0.26 V, 129 uA | disable, all |
| power PMOS and NMOS on-resistance at ss, -40 C, 1.65 V (the project's rows) | 2 ohm | 1.80 and 1.80 ohm | model, ss_cold |
| ripple at 15 mA with no capacitance outside the IP (the project's row) | 20 mV | 16.4 to 18.9 mV | ripple, all |
| conveyor's own phase margin at both trips of each range (the project's row) | 45 deg | 49.5 deg | conveyor, all |
| vout from 6 to 8 us after the step back to zero load (the project's row) | 5 mV | 1.26 mV | step, all |
| largest magnitude of pgnd minus vss on the die (the project's rows) | 300 mV | 64.3 mV | system, step, startup, shutdown, all |
| least margin of any MOSFET to its type's rating (the project's rows) | 0 V | -0.279 V at ff_hot, -0.008 V at tt, +0.142 V at ss_cold (unmet at ff_hot, and by 8 mV in the start-up at tt) | system, ripple, step, startup, shutdown, all |
| least margin of any junction's forward bias to its bound, with sw's bounds (the project's rows) | 0 V | -0.737 V (unmet) | system, step, startup, shutdown, all |
| switching frequency at 15 mA, 1.8 V, range 0 and range 1 (the project's rows) | 4.2 to 7.8 and 8.4 to 15.6 MHz | 2.47 to 3.06 and 2.29 to 3.15 MHz (unmet) | efficiency, all |
| model's switching frequency against the transistors, each range | 15% | 8.6% (0.7% at best) | model, all |

natrail_core passes DRC in Magic and KLayout and matches its schematic in netgen, with an area of 70,111 um2, and its own lower-trip row reads 0.76 to 1.37 with 3 of 40 samples outside at tt (same .ci/run, SIGNOFF OPEN). Three planted faults in signoff/natrail.toml (a quarter-size Miller capacitor, a power PMOS of 1048 fingers for 2048, and a shift register that resets to zero) and one in signoff/natrail_core.toml (the replica on the output plate) are each caught. .ci/run took 1247 s on 8 cores and 122.7 CPU-minutes, within the 30 minutes and 180 CPU-minutes that the sign-off is allowed, against 1088 s and 101.7 CPU-minutes for the previous tree (aeeb476) on the same machine. The ripple row with no capacitance outside adds six whole-circuit runs, and doc/datasheet.rst gives each bench's time in both runs.

signoff/pending lists every row not met, each with its measured figure.

## Use

A fresh machine needs ngspice 45, the SKY130 kit under `$PDK_ROOT`, Magic, netgen and KLayout, Icarus Verilog, OpenVAF, Yosys with read_slang, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with venv, and `signoff`, the sign-off command that the project needs and does not ship. The Makefile puts numpy, scipy, pytest, matplotlib and gdstk into build/venv from PyPI.

Run the whole circuit at tt and print its main figures (mean vout, switching frequency in both ranges, inductor share and efficiency):

    make typical

Run every test and the sign-off, as CI does:

    make test

`make test` runs the scripts' tests with pytest, draws the core (`make layout`: tools/draw_core.py writes build/gds/natrail_core.gds, `signoff extract` extracts it and tools/merge_extracted.py merges each side's primary units), and then runs `signoff run signoff/natrail.toml` and `signoff run signoff/natrail_core.toml`. The last line of each sign-off is its verdict, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything failing is on the pending list.

Longer runs are make targets: `make records` (efficiency and ripple against load in both ranges and line regulation, from the behavioural model with its parameters from the transistors at tt), `make model` (the model compiled for the development deck benches/dev/model.sp), `make shutdown` (en falling at 15 mA and right after the step back, at every corner), `make disable` (the disabled rail shorted on the die and under a resistive load), `make substrate` (the ripple with the substrate link between the grounds at 10 ohm, 500 ohm and open), `make loop_capacitance` (the linear loop's phase margin with 50 to 200 pF outside), `make delay` (the sensing chain's own delay), `make crossings` (each block's shortest bench, the disable and start-up benches among them, at the crossings of process, supply, temperature and passives, summarised in build/crossings/summary.md), `make tables` (the gm/ID tables) and `make sizes` (the sizing scripts). tools/trip_budget.py prints the trip budget, tools/trip_statistics.py the trip ratios' statistics from a sign-off run's values, tools/size_switch.py the power switches' budget and tools/area.py the IP's area.

## Files

| folder | contents |
|---|---|
| cells | one ngspice subcircuit a block, and the top level natrail.sp |
| benches | the sign-off benches, and development benches of single blocks in benches/dev |
| measure | measurement scripts that turn waveforms into figures, the device ratings, the trim procedure, the model bench and the logic bench |
| tools | the gm/ID sweep, the sizing scripts, the trip budget, the area estimate, the core's layout script and its extraction merge, the crossings runner, the model's records, the characteristics table and the plot scripts |
| signoff | the sign-off configurations of the regulator and of the drawn core, the locked limits and the pending list |
| model | the Verilog-A behavioural model |
| logic | natrail_ctrl, its self-checking Icarus bench, and the stock OpenROAD flow's script, configuration and constraints |
| tests | pytest tests, with their inputs in tests/cases and the planted faults in tests/faults |
| doc | datasheet, design review, design failures, and plots drawn by tools/plot_waves.py from a sign-off run and by tools/draw_core.py (make plots) |
