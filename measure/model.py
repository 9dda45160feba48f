"""Behavioural model against the transistors: block benches at this corner, then the model and the whole circuit."""
import argparse
import os
import re

import numpy as np
from scipy.optimize import least_squares

from measure import figures, switching, trip
from measure.waves import WaveError, command_bench, compile_model, emit, printed, read, run_deck

INDUCTOR = 47e-6
RATIO = 200
REFERENCE = 0.6
OUTPUT = 1.1
TRIANGLE_START, TRIANGLE_CYCLES, EDGE = 0.3e-6, 5, 1e-9
# natrail_cout as drawn; the core's own capacitance on vout comes from the conductance fit
OUTPUT_CAPACITANCE = 10e-12
LOAD = 15e-3
STOP, AVERAGE_FROM = 8e-6, 5e-6
# between the trips, so the conveyor and the decision pair sit where they work
MID_WINDOW = {0: 1.25e-3, 1: 0.625e-3}
# the blocking capacitor passes these two, and the conveyor's own lag is small at both
FORWARD_FREQUENCIES = (0.1e6, 1e6)


def bench_text(root, name, header, netlist, setting, title):
    """A bench deck of benches/ with the sign-off's models and cells, its includes made absolute and its range set."""
    with open(os.path.join(root, "benches", f"{name}.sp")) as handle:
        lines = handle.read().split("\n")
    body = "\n".join(lines[1:])
    body = re.sub(r"(?m)^\.include (\S+)$", lambda match: f".include {os.path.join(root, 'benches', match[1])}", body)
    body, count = re.subn(r"(?m)^(\.param .*)range_sel=\d", lambda match: f"{match[1]}range_sel={setting}", body)
    if count != 1:
        raise WaveError(f"benches/{name}.sp has no .param line with range_sel")
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def linear_text(root):
    """benches/linear.sp with the core's pmos_on port brought out to a node of its own."""
    with open(os.path.join(root, "benches", "linear.sp")) as handle:
        text = handle.read()
    text, count = re.subn(r"(?m)^(xcore \S+ \S+ \S+ \S+ \S+ \S+ \S+ \S+ \S+) 0 (range active natrail_core)$", r"\1 pmos_on \2", text)
    if count != 1:
        raise WaveError("benches/linear.sp has no natrail_core instance with pmos_on on 0")
    return text


def linear_preamble(root, header, netlist, setting, title):
    """A deck's title, models and cells, and the linear stage with its OTA, as the block benches share them."""
    return f"""{title}
.include {header}
.include {netlist}
.param range_sel={setting} trim_code=8 cext=20p
.include {root}/benches/board.sp
{linear_text(root)}
xota vin_die vss_die vref fb ota_out pbias natrail_ota
"""


def linear_deck(root, header, netlist, setting):
    return linear_preamble(root, header, netlist, setting, "natrail linear stage for the model") + f"""vpmos pmos_drive 0 dc 0 ac 0
rpmos pmos_drive pmos_on 1k
iload vout vss_die dc {MID_WINDOW[setting]} ac 1
.nodeset v(xcore.stage)={{vdd}}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let set_point_v = v(vout)
print set_point_v
* conductance of the linear stage into vout, and the sensing chain seen at the decision node
ac dec 20 1e4 1e9
let gm_real = real(-i(vlinear)/v(vout))
let gm_imag = imag(-i(vlinear)/v(vout))
let sensed_real = real(v(xcore.sense)/i(vlinear))
let sensed_imag = imag(v(xcore.sense)/i(vlinear))
wrdata conductance.txt gm_real gm_imag sensed_real sensed_imag
alter iload ac=0
alter vpmos ac=1
ac dec 20 1e4 1e9
let forward_real = real(v(xcore.sense)/v(pmos_on))
let forward_imag = imag(v(xcore.sense)/v(pmos_on))
wrdata forward.txt forward_real forward_imag
* quiescent from a transient at zero load, less the bench's reference current
alter iload dc=0
tran 1n 1u
meas tran supply_a avg i(vsupply) from=0.6u to=1u
let quiescent_a = -supply_a - 5u
print quiescent_a
rusage time
.endc
.end
"""


def limits_deck(root, header, netlist, setting):
    return linear_preamble(root, header, netlist, setting, "natrail linear stage current limits") + f"""vpmos pmos_on 0 0
* vout held 20 mV either side of 1.1 V drives the stage to its limits
vforce vout_force 0 1.1
rforce vout_force vout 0.1
.nodeset v(xcore.stage)={{vdd}}

.control
set num_threads=1
dc vforce 1.06 1.14 0.01
let linear = i(vlinear)
meas dc source_limit_a find linear at=1.08
meas dc sink_limit_a find linear at=1.12
rusage time
.endc
.end
"""


def triangle(vdd, parameters):
    """The linear current's triangle in operation, with pmos_on high while it falls, as two pwl lists."""
    rise, fall = OUTPUT / INDUCTOR, (vdd - OUTPUT) / INDUCTOR
    # Each turn comes 1.5 chain delays past its trip, so that the comparator decides on every
    # edge with the feed-forward out as well.
    peak = parameters["trip_high"] + rise * 1.5 * parameters["delay_up"]
    valley = parameters["trip_low"] - fall * 1.5 * parameters["delay_down"]
    up, down = (peak - valley) / rise, (peak - valley) / fall
    current, drive = [(0.0, valley)], [(0.0, OUTPUT)]
    time = TRIANGLE_START
    current.append((time, valley))
    drive.append((time, OUTPUT))
    drive.append((time + EDGE, 0.0))
    for _ in range(TRIANGLE_CYCLES):
        time += up
        current.append((time, peak))
        drive += [(time, 0.0), (time + EDGE, vdd)]
        time += down
        current.append((time, valley))
        drive += [(time, vdd), (time + EDGE, 0.0)]
    return current, drive, time


def forward_deck(root, header, netlist, setting, vdd, parameters, forward, waves):
    current, drive, stop = triangle(vdd, parameters)
    points = " ".join(f"{time:.5g} {level:.5g}" for time, level in current)
    if not forward:
        drive = [(0.0, 0.0)]
    levels = " ".join(f"{time:.5g} {level:.5g}" for time, level in drive)
    return linear_preamble(root, header, netlist, setting, "natrail feed-forward in operation") + f"""* pmos_on starts at its mean, vout, so the blocking capacitor starts charged as in operation
vpmos pmos_drive 0 pwl({levels})
rpmos pmos_drive pmos_on 1k
iload vout vss_die pwl({points})
.ic v(xcore.stage)={{vdd}} v(xcore.sense)={{vdd}}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(cmp) v(vin_die) i(vlinear)
tran 0.2n {stop:.5g}
rusage time
let sensed_current = i(vlinear)
let output_state = v(cmp)/v(vin_die)
wrdata {waves} sensed_current output_state
.endc
.end
"""


def triangle_delays(path, parameters):
    """Median delay from each trip crossing of the linear current to the comparator's decision, after the first cycle."""
    waves = read(path, ["sensed_current", "output_state"])
    time, linear, state = waves["scale"], waves["sensed_current"], waves["output_state"]
    ups, downs = [], []
    for level, rising, store in ((parameters["trip_high"], True, ups), (parameters["trip_low"], False, downs)):
        crossings = figures.crossings(time, linear, level, rising=rising)
        decisions = figures.crossings(time, state, 0.5, rising=rising)
        for crossing in crossings[1:]:
            later = decisions[decisions > crossing]
            if len(later):
                store.append(later[0] - crossing)
    if len(ups) < 2 or len(downs) < 2:
        raise WaveError(f"the comparator decided on {len(ups)} rising and {len(downs)} falling edges of the triangle")
    return float(np.median(ups)), float(np.median(downs))


def switch_deck(header, netlist, vdd):
    return f"""natrail power switch resistances
.include {header}
.include {netlist}
vin vin 0 {{vdd}}
vgate_p pg_source 0 0
vgate_n ng_source 0 0
rgate_p pg_source pg 10
rgate_n ng_source ng 10
vdamp damp_source 0 0
rdamp damp_source damp 1k
vout vout 0 1.1
vsw sw 0 {vdd - 0.05:g}
xpower vin 0 0 sw pg ng vout damp natrail_power

.control
set num_threads=1
op
let ron_p_ohm = 0.05/i(vsw)
print ron_p_ohm
alter vgate_p dc={vdd:g}
alter vgate_n dc={vdd:g}
alter vsw dc=0.05
op
let ron_n_ohm = -0.05/i(vsw)
print ron_n_ohm
* the damping switch closes once sw has come up near vout
alter vgate_n dc=0
alter vsw dc=1.05
alter vdamp pulse=(0 {vdd:g} 10n 1n 1n 1 2)
tran 0.5n 200n
meas tran damp_current avg i(vsw) from=150n to=200n
let rdamp_ohm = 0.05/damp_current
print rdamp_ohm
rusage time
.endc
.end
"""


def fit_conductance(frequency, conductance):
    """The stage's conductance into vout as gm_o*(1 + a0/((1+s/p1)(1+s/p2))) + s*C, with C the core's own capacitance."""
    s = 2j * np.pi * frequency

    def shape(p):
        gm_out, a0, p1, p2, capacitance = np.exp(p)
        return gm_out * (1 + a0 / ((1 + s / (2 * np.pi * p1)) * (1 + s / (2 * np.pi * p2)))) + s * capacitance

    def residual(p):
        error = np.log(shape(p) / conductance)
        return np.concatenate([error.real, error.imag])

    start = np.log([0.02, 3000, 1e4, 50e6, 10e-12])
    result = least_squares(residual, start)
    if not result.success:
        raise WaveError(f"the conductance fit did not converge: {result.message}")
    worst = float(np.max(np.abs(residual(result.x))))
    return (*np.exp(result.x), worst)


def forward_tau(frequency, forward, sensed):
    """The feed-forward's lead tau and its blocking time constant, from the ratio of its gain to the sensed current's."""
    ratio = np.abs(forward / sensed)
    lower, upper = (np.interp(np.log10(f), np.log10(frequency), ratio) for f in FORWARD_FREQUENCIES)
    # |ratio| = (tau/L) w T / sqrt(1 + (w T)^2) at each frequency, two equations in tau and T
    w1, w2 = (2 * np.pi * f for f in FORWARD_FREQUENCIES)
    shape = (lower / upper) ** 2
    if not (w1 ** 2 / w2 ** 2 < shape < 1):
        raise WaveError(f"the feed-forward's gain does not rise like a high-pass ({lower:.3g} and {upper:.3g})")
    block = np.sqrt((w1 ** 2 - shape * w2 ** 2) / (w1 ** 2 * w2 ** 2 * (shape - 1)))
    tau = INDUCTOR * upper * np.sqrt(1 + (w2 * block) ** 2) / (w2 * block)
    return float(tau), float(block)


def block_parameters(root, header, netlist, folder, setting, vdd):
    parameters = {}
    # linear stage and sensing chain
    output = run_deck(folder, "linear", linear_deck(root, header, netlist, setting))
    parameters["set_point"] = printed(output, "set_point_v", "linear")
    parameters["quiescent"] = printed(output, "quiescent_a", "linear")
    data = read(os.path.join(folder, "conductance.txt"), ["gm_real", "gm_imag", "sensed_real", "sensed_imag"])
    frequency = data["scale"]
    conductance = data["gm_real"] + 1j * data["gm_imag"]
    sensed = data["sensed_real"] + 1j * data["sensed_imag"]
    gm_out, a0, p1, p2, capacitance, worst = fit_conductance(frequency, conductance)
    parameters |= {"gm_out": gm_out, "loop_gain": a0, "pole1": p1, "pole2": p2, "core_capacitance": capacitance}
    data = read(os.path.join(folder, "forward.txt"), ["forward_real", "forward_imag"])
    if len(data["scale"]) != len(frequency) or np.any(data["scale"] != frequency):
        raise WaveError("the two ac runs do not share their frequencies")
    tau, block = forward_tau(frequency, data["forward_real"] + 1j * data["forward_imag"], sensed)
    parameters |= {"tau_small_signal": tau, "block": block}
    # current limits
    output = run_deck(folder, "limits", limits_deck(root, header, netlist, setting))
    parameters["source_limit"] = printed(output, "source_limit_a", "limits")
    parameters["sink_limit"] = -printed(output, "sink_limit_a", "limits")
    # switches
    output = run_deck(folder, "switches", switch_deck(header, netlist, vdd))
    for name in ("ron_p", "ron_n", "rdamp"):
        parameters[name] = printed(output, f"{name}_ohm", "switches")
    # chain delay with the feed-forward out
    output = run_deck(folder, "delay", bench_text(root, "delay", header, netlist, setting, "natrail sensing chain delay"))
    parameters["delay_up"] = 1e-9 * printed(output, "delay_up_ns", "delay")
    parameters["delay_down"] = 1e-9 * printed(output, "delay_down_ns", "delay")
    # static trip points
    run_deck(folder, "trip", bench_text(root, "trip", header, netlist, setting, "natrail comparator trip points"))
    waves = read(os.path.join(folder, "trip.txt"), ["sensed_current", "output_state"])
    _, _, upper, lower = trip.trip_ratios(waves["sensed_current"], waves["output_state"], setting)
    parameters["trip_high"], parameters["trip_low"] = upper, lower
    # The feed-forward's lead in operation: the decisions on the linear current's triangle, with
    # pmos_on driven as the driver drives it and with it held low. The small-signal tau of the ac
    # run is printed beside it.
    leads = {}
    for name, forward in (("triangle_out", False), ("triangle_in", True)):
        run_deck(folder, name, forward_deck(root, header, netlist, setting, vdd, parameters, forward, f"{name}.txt"))
        leads[name] = triangle_delays(os.path.join(folder, f"{name}.txt"), parameters)
    parameters["tau"] = 0.5 * sum(out - inside for out, inside in zip(leads["triangle_out"], leads["triangle_in"]))
    return parameters, worst


def instance(parameters, setting):
    """The model's instance parameters from the block benches; the other range keeps its defaults."""
    values = {
        "divider_gain": parameters["set_point"] / REFERENCE,
        "loop_gain": parameters["loop_gain"], "pole1": parameters["pole1"], "pole2": parameters["pole2"],
        "gm_out": parameters["gm_out"], "source_limit": parameters["source_limit"], "sink_limit": parameters["sink_limit"],
        "quiescent": parameters["quiescent"], "c_out": OUTPUT_CAPACITANCE + parameters["core_capacitance"],
        "ratio": RATIO, "inductance": INDUCTOR,
        "ron_p": parameters["ron_p"], "ron_n": parameters["ron_n"], "rdamp": parameters["rdamp"],
    }
    for name in ("trip_high", "trip_low", "delay_up", "delay_down", "tau", "block"):
        values[f"{name}{setting}"] = parameters[name]
    return " ".join(f"{name}={number:.6g}" for name, number in values.items())


def model_deck(root, osdi, parameters, setting, vdd, temperature, load=LOAD, stop=STOP, waves="model_waves.txt"):
    return f"""natrail behavioural model
.param vdd={vdd:g} range_sel={setting} trim_code=8 iload={load:g} cext=20p
.temp {temperature:g}
.include {root}/benches/board.sp
.include {root}/benches/inductor.sp
nmodel vin_die vss_die pgnd_die vout sw vref iref en range trim0 trim1 trim2 trim3 natrail
.model natrail natrail_model {instance(parameters, setting)}
ven en_source 0 {{vdd}}
iload vout vss_die {{iload}}

* The tighter tolerance carries the run through the model's switch edges, at which the default
* stopped it on a timestep at the board's node at ff_hot with the rated switches' parameters.
.option method=gear reltol=1e-4
.control
pre_osdi {osdi}
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(vss_die) v(sw) v(board) i(lbond_vin) i(linductor) @iload[current]
tran 0.5n {stop:g}
rusage time
let output = v(vout) - v(vss_die)
let supply = v(board)
wrdata {waves} output v(sw) supply i(lbond_vin) i(linductor) @iload[current]
.endc
.end
"""


def main():
    parser = argparse.ArgumentParser()
    parser.parse_args()
    root = os.getcwd()
    header, netlist, folder = command_bench()
    setting = switching.range_setting()
    osdi = compile_model(root, folder)
    vdd, temperature = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    parameters, worst = block_parameters(root, header, netlist, folder, setting, vdd)
    for name, number in parameters.items():
        emit(name, number)
    emit("conductance_fit_error", worst)
    # the model, then the transistors, with the same inductor, board and load
    run_deck(folder, "model", model_deck(root, osdi, parameters, setting, vdd, temperature))
    model = switching.measure(os.path.join(folder, "model_waves.txt"), AVERAGE_FROM, STOP, setting)
    run_deck(folder, "system", bench_text(root, "system", header, netlist, setting, "natrail whole circuit at 15 mA"))
    # the whole-circuit deck keeps every node for the ratings, which this bench does not read
    os.remove(os.path.join(folder, "ratings.raw"))
    transistors = switching.measure(os.path.join(folder, "waves.txt"), AVERAGE_FROM, STOP, setting)
    for name in ("fsw_mhz", "ripple_mv", "eff_pct", "vout_cycle_mean_v"):
        emit(f"model_{name}", model[name])
        emit(f"transistor_{name}", transistors[name])
    emit("fsw_error_pct", 100.0 * abs(model["fsw_mhz"] / transistors["fsw_mhz"] - 1.0))


if __name__ == "__main__":
    main()
