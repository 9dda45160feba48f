"""Figures of a switching run: mean output, ripple, frequency, inductor share, efficiency and chain delay."""
import argparse
import os

import numpy as np

from measure import figures
from measure.waves import WaveError, emit, read, run_folder, window

COLUMNS = ["v(vout)", "v(sw)", "v(vin)", "i(lbond_vin)", "i(linductor)", "@iload[current]"]
WINDOW_HIGH = {0: 2e-3, 1: 1e-3}


def range_setting(default=None):
    """The row's range from the run's parameters, else the deck's own setting given on the command line."""
    value = os.environ.get("SIGNOFF_RANGE_SEL", default)
    if value is None:
        raise WaveError("SIGNOFF_RANGE_SEL is not set and no --range was given")
    setting = int(float(value))
    if setting not in WINDOW_HIGH:
        raise WaveError(f"range {value} is neither 0 nor 1")
    return setting


def chain_delay(time, linear, sw, threshold, level):
    """Median time from the linear current rising through its upper trip to sw rising."""
    edges = figures.crossings(time, sw, level, rising=True)
    ups = figures.crossings(time, linear, threshold, rising=True)
    delays = []
    for edge in edges:
        before = ups[ups < edge]
        if len(before):
            delays.append(edge - before[-1])
    if len(delays) < 3:
        raise WaveError(f"{len(delays)} switching edges follow a trip crossing, too few for a chain delay")
    return float(np.median(delays))


def measure(path, start, stop, setting):
    waves = window(read(path, COLUMNS, until=stop), start, stop)
    time = waves["scale"]
    vout, sw, vin = waves["v(vout)"], waves["v(sw)"], waves["v(vin)"]
    inductor, load = waves["i(linductor)"], waves["@iload[current]"]
    level = 0.5 * float(np.mean(vin))
    first, last = figures.whole_cycles(time, sw, level)
    result = {
        "ripple_mv": 1e3 * figures.peak_to_peak(vout),
        "fsw_mhz": 1e-6 * figures.frequency(time, sw, level),
        "inductor_share_pct": 100.0 * figures.mean_between(time, inductor, first, last) / figures.mean_between(time, load, first, last),
        "eff_pct": figures.efficiency(time, vout * load, vin * waves["i(lbond_vin)"], first, last),
        "chain_delay_ns": 1e9 * chain_delay(time, load - inductor, sw, WINDOW_HIGH[setting], level),
    }
    result["vout_cycle_mean_v"] = figures.mean_between(time, vout, first, last)
    return result


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--waves", default="waves.txt")
    parser.add_argument("--window", nargs=2, type=float, required=True, metavar=("START", "STOP"))
    parser.add_argument("--figures", nargs="+", required=True)
    parser.add_argument("--range", help="the deck's range where the row sets none")
    args = parser.parse_args()
    path = os.path.join(run_folder(), args.waves)
    result = measure(path, args.window[0], args.window[1], range_setting(args.range))
    for name in args.figures:
        if name not in result:
            raise WaveError(f"no figure {name}")
        emit(name, result[name])


if __name__ == "__main__":
    main()
