# natrail

natrail is a linear-assisted hybrid buck regulator for SKY130. A class-AB linear stage holds a trimmed 1.1 V rail for a 0 to 15 mA analog load from a 1.65 to 1.95 V input, over -40 to 105 C. A hysteretic current loop senses the linear stage's current through a 200:1 replica of its output stage and a first-generation current conveyor, and switches an off-chip 47 uH inductor so that the inductor carries the load's DC current. The linear stage is left with a triangular current inside a window of 0.5 to 2 mA (range 0) or 0.25 to 1 mA (range 1). It ships as soft IP: hand-written ngspice netlists, benches and measurement scripts, and a gdstk script that draws the core.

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

Below the lower trip the converter rests and the linear stage supplies the load. Above the upper trip the comparator turns the power PMOS on, the inductor current rises and the linear current falls, until the lower trip turns the PMOS off and the NMOS freewheels. The linear stage supplies or sinks the difference at every instant, so vout is held by the linear loop alone. A feed-forward network in the core, switched by range, subtracts part of the chain's own delay from the sensed current. After the detector has latched at light load, a damping switch from sw to vout stops the inductor's ring with the switch node. doc/datasheet.rst describes the design, its ports, the trim procedure and the results.

## Results

Every figure below is from one `make signoff` of this tree, as .ci/run makes it, and names its bench. Every bench simulates natrail_core from its merged Magic extraction (capacitance only) and every other block from its schematic; the sign-off report of signoff/natrail.toml labels its rows "on the schematic" all the same. The worst value over the corners tt, ss_cold and ff_hot is given unless a corner is named.

| figure | limit | value | bench, corner |
|---|---|---|---|
| mean vout at 15 mA, reset code | 1.078 to 1.122 V | 1.102 V at tt, 1.102 to 1.104 V | system, all |
| mean vout after trim, 8 held conditions, 5 mismatch samples | 1.078 to 1.122 V | 1.100 to 1.104 V (error before trim -0.02 to +1.07%) | trim, all |
| ripple at 15 mA | 20 mV | 15.8 to 18.4 mV | ripple, all |
| deviation on the 0 to 15 mA step and back | 120 mV | 51.8 mV up, 52.3 mV back | step, all |
| upper trip over window, 20 mismatch samples | 0.7 to 1.3 | 0.85 to 1.21 | trip, all |
| lower trip over window, 20 mismatch samples | 0.7 to 1.3 | 0.46 to 1.48 (13 of 120 outside, unmet) | trip, all |
| lower trip over window, no mismatch, natrail_core's own configuration | 0.7 to 1.3 | 0.87 to 1.13 | trip, all |
| phase margin at 0 and 15 mA, 0 and 20 pF outside | 45 deg | 48.6 deg | loop, all |
| start-up to within 2% | 20 us | 1.63 us | startup, all |
| efficiency at 15 mA, 1.8 V | 70% | 79.8% (82.4% at tt) | efficiency, all |
| zero-load input current | 1.5 mA | 1.07 mA | idle, tt |
| conveyor's own phase margin at both trips of each range (the project's row) | 45 deg | 49.4 deg | conveyor, all |
| vout from 6 to 8 us after the step back to zero load (the project's row) | 5 mV | 0.05 mV | step, all |
| switching frequency at 15 mA, 1.8 V, range 0 and range 1 (the project's rows) | 4.2 to 7.8 and 8.4 to 15.6 MHz | 2.59 to 3.25 and 2.41 to 3.40 MHz (unmet) | efficiency, all |

natrail_core passes DRC in Magic and KLayout and matches its schematic in netgen, with an area of 68,671 um2.

signoff/pending lists every row not met, each with its measured figure, and every part not built yet.

## Use

A fresh machine needs ngspice 45, the SKY130 kit under `$PDK_ROOT`, Magic, netgen and KLayout, Python 3 with venv, and `signoff`, the sign-off command that the project needs and does not ship. The Makefile puts numpy, scipy, pytest, matplotlib and gdstk into build/venv from PyPI.

Run the whole circuit at tt and print its main figures (mean vout, switching frequency in both ranges, inductor share and efficiency):

    make typical

Run every test and the sign-off, as CI does:

    make test

`make test` runs the scripts' tests with pytest, draws the core (`make layout`: tools/draw_core.py writes build/gds/natrail_core.gds, `signoff extract` extracts it and tools/merge_extracted.py merges each side's primary units), and then runs `signoff run signoff/natrail.toml` and `signoff run signoff/natrail_core.toml`. The last line of each sign-off is its verdict, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything failing is on the pending list.

Longer runs are make targets: `make shutdown` (en falling at 15 mA and right after the step back), `make delay` (the sensing chain's own delay), `make crossings` (each block's shortest bench at the crossings of process, supply, temperature and passives, summarised in build/crossings/summary.md), `make tables` (the gm/ID tables) and `make sizes` (the sizing scripts). tools/trip_budget.py prints the trip budget, and tools/trip_statistics.py the trip ratios' statistics from a sign-off run's values.

## Files

| folder | contents |
|---|---|
| cells | one ngspice subcircuit a block, and the top level natrail.sp |
| benches | the sign-off benches, and development benches of single blocks in benches/dev |
| measure | measurement scripts that turn waveforms into figures, and the trim procedure |
| tools | the gm/ID sweep, the sizing scripts, the trip budget, the core's layout script and its extraction merge, the crossings runner and the plot scripts |
| signoff | the sign-off configurations of the regulator and of the drawn core, the locked limits and the pending list |
| tests | pytest tests, with their inputs in tests/cases and the planted faults in tests/faults |
| doc | datasheet, design review, design failures, and plots drawn by tools/plot_waves.py from a sign-off run and by tools/draw_core.py (make plots) |
