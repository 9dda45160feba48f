"""Phase margin of the conveyor's own loop, broken at the error amplifier's x input."""
import argparse
import os
import re

from measure import figures
from measure.waves import WaveError, command_bench, emit, read, run_deck

# linear-stage currents at both trips of each range, so the replica sits at its trip currents
TRIP_CURRENTS = {"range0_high": 2e-3, "range0_low": 0.5e-3, "range1_high": 1e-3, "range1_low": 0.25e-3}


def open_core(netlist):
    """natrail_core with the error amplifier's x gate taken out to a port of its own."""
    match = re.search(r"(?ms)^\.subckt natrail_core (.*?)$(.*?)^\.ends", netlist)
    if not match:
        raise WaveError("natrail_core is not in the netlist")
    lines = match[2].strip("\n").split("\n")
    # The pair's x device has its gate on x and foldx on a channel terminal. An extraction gives
    # one device a finger, with its drain and source either way round.
    pair = [index for index, line in enumerate(lines)
            if line.lower().startswith("x") and line.split()[2] == "x" and "foldx" in line.split()[1:4:2]]
    if not pair:
        raise WaveError("no pair device with its gate on x and a channel on foldx")
    for index in pair:
        fields = lines[index].split()
        fields[2] = "xgate"
        lines[index] = " ".join(fields)
    return f".subckt natrail_core_open {match[1].strip()} x xgate\n" + "\n".join(lines) + "\n.ends natrail_core_open\n"


def deck(root, header, netlist, core):
    bench = os.path.join(root, "benches")
    with open(os.path.join(bench, "linear.sp")) as handle:
        linear = handle.read()
    closed = re.search(r"(?m)^xcore (.*) natrail_core$", linear)
    if not closed:
        raise WaveError("benches/linear.sp has no natrail_core instance")
    linear = linear.replace(closed[0], f"xcore {closed[1]} x xgate natrail_core_open")
    runs = []
    for name, current in TRIP_CURRENTS.items():
        runs.append(f"alter iload dc={current}\nac dec 40 1e4 1e9\n"
                    f"let loop_real = real(-v(x)/v(xgate))\nlet loop_imag = imag(-v(x)/v(xgate))\n"
                    f"wrdata {name}.txt loop_real loop_imag")
    runs = "\n".join(runs)
    return f"""natrail conveyor loop gain
.include {header}
.include {netlist}
{core}
.param range_sel=0 trim_code=8 cext=20p
.include {bench}/board.sp
{linear}
xota vin_die vss_die vref fb ota_out pbias natrail_ota

* loop break at the pair's x gate closes at dc only
lbreak x xgate 1g
cinject inject xgate 1
vinject inject 0 dc 0 ac 1
iload vout vss_die dc 0
.ic v(xcore.stage)={{vdd}}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{runs}
rusage time
.endc
.end
"""


def main():
    parser = argparse.ArgumentParser()
    parser.parse_args()
    root = os.getcwd()
    header, netlist, folder = command_bench()
    with open(netlist) as handle:
        core = open_core(handle.read())
    run_deck(folder, "conveyor", deck(root, header, netlist, core))
    margins = []
    for name in TRIP_CURRENTS:
        data = read(os.path.join(folder, f"{name}.txt"), ["loop_real", "loop_imag"])
        margin, crossover = figures.phase_margin(data["scale"], data["loop_real"] + 1j * data["loop_imag"])
        margins.append(margin)
        emit(f"pm_{name}_deg", margin)
        emit(f"crossover_{name}_mhz", 1e-6 * crossover)
    emit("pm_deg", min(margins))


if __name__ == "__main__":
    main()
