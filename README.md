# natrail

natrail is a linear-assisted hybrid buck regulator for SKY130. A class-AB linear stage holds a trimmed 1.1 V rail for a 0 to 15 mA analog load from a 1.65 to 1.95 V input, over -40 to 105 C. A hysteretic current loop senses the linear stage's current through a 200:1 replica of its output stage and a first-generation current conveyor, and switches an off-chip 47 uH inductor so that the inductor carries the load's DC current. The linear stage is left with a triangular current inside a window of 0.5 to 2 mA (range 0) or 0.25 to 1 mA (range 1). It ships as soft IP: hand-written ngspice netlists, benches and measurement scripts.

```
 vref --(+) natrail_ota --ota_out--> natrail_lshift --gn,gp--> natrail_core ----------------+--> vout
  fb ---(-)      ^                                              primary, 200 units          |
   ^             | pbias                                        replica, 1 unit -- x        |
   |        natrail_bias <-- iref, range, active                conveyor (y = vout), z      |
   |             | icmp, ready --------------------------------> comparator --> cmp         |
   |                                                                             |          |
 natrail_divider <-- vout, trim[3:0]         natrail_zcd <-- sw        natrail_driver       |
                                                   | zero ----------------> pg, ng          |
                                                                             |              |
                                                   natrail_power (PMOS, NMOS) --> sw --L 47u, 3 ohm--+
                                                   natrail_cout (10 pF) on vout
```

Below the lower trip the converter rests and the linear stage supplies the load. Above the upper trip the comparator turns the power PMOS on, the inductor current rises and the linear current falls, until the lower trip turns the PMOS off and the NMOS freewheels. The linear stage supplies or sinks the difference at every instant, so vout is held by the linear loop alone. A feed-forward network in the core subtracts the chain's own delay from the sensed current, so the switching frequency stays near the window's own value. doc/datasheet.rst describes the design, its ports, the trim procedure and the results.

## Results

Every figure below is from the schematic (no block is drawn yet), from one `signoff run signoff/natrail.toml` of this tree, as .ci/run makes it, and names its bench and corner. The worst value over the corners tt, ss_cold and ff_hot is given unless a corner is named.

| figure | limit | value | bench, corner |
|---|---|---|---|
| mean vout at 15 mA, reset code | 1.078 to 1.122 V | 1.102 V at tt, 1.102 to 1.104 V | system, all |
| mean vout after trim, 8 held conditions, 5 mismatch samples | 1.078 to 1.122 V | 1.098 to 1.104 V | trim, all |
| ripple at 15 mA | 20 mV | 14.2 to 18.5 mV | ripple, all |
| deviation on the 0 to 15 mA step and back | 120 mV | 50.6 mV up, 58.4 mV back | step, all |
| trip points over window, 20 mismatch samples | 0.7 to 1.3 | 0.61 to 1.58 (23 of 240 outside, unmet) | trip, all |
| phase margin at 0 and 15 mA, 0 and 20 pF outside | 45 deg | 51.3 deg | loop, all |
| start-up to within 2% | 20 us | 1.49 us | startup, all |
| efficiency at 15 mA, 1.8 V | 70% | 79.8% (82.6% at tt) | efficiency, all |
| zero-load input current | 1.5 mA | 1.06 mA | idle, tt |
| switching frequency at 15 mA, 1.8 V, range 0 and range 1 | 4.2 to 7.8 and 8.4 to 15.6 MHz (the project's rows) | 5.1 to 6.9 MHz and 8.3 to 9.3 MHz (range 1 unmet at ss_cold) | efficiency, all |

signoff/pending lists every row not met, each with its measured figure, and every part not built yet.

## Use

A fresh machine needs ngspice 45, the SKY130 kit under `$PDK_ROOT`, Python 3 with venv, and the project's sign-off command `signoff`. The Makefile puts numpy, scipy, pytest and matplotlib into build/venv from PyPI.

Run the whole circuit at tt and print its main figures (mean vout, switching frequency in both ranges, inductor share and efficiency):

    make typical

Run every test and the sign-off, as CI does:

    make test

`make test` runs the measurement scripts' tests with pytest and then `signoff run signoff/natrail.toml`. The last line of the sign-off is its verdict, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything failing is on the pending list.

Longer runs are make targets: `make shutdown` (en falling at 15 mA and right after the step back), `make tables` (the gm/ID tables) and `make sizes` (the sizing scripts).

## Files

| folder | contents |
|---|---|
| cells | one ngspice subcircuit a block, and the top level natrail.sp |
| benches | the sign-off benches, and development benches of single blocks in benches/dev |
| measure | measurement scripts that turn waveforms into figures, and the trim procedure |
| tools | the gm/ID sweep, the sizing scripts and the plot script |
| signoff | the sign-off configuration, the locked limits and the pending list |
| tests | pytest tests, with their inputs in tests/cases and the planted fault in tests/faults |
| doc | datasheet, design review, design failures, and plots drawn by tools/plot_waves.py from a sign-off run (make plots) |
