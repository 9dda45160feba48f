"""Figures of a switching run: mean output, ripple, frequency, inductor share, efficiency and chain delay."""
import argparse
import os

import numpy as np

from measure import figures
from measure.waves import WaveError, emit, read, run_folder, window

COLUMNS = ["output", "v(sw)", "supply", "i(lbond_vin)", "i(linductor)", "@iload[current]"]
COMPARATOR = "v(xdut.cmp)"
WINDOW = {0: (2e-3, 0.5e-3), 1: (1e-3, 0.25e-3)}


def range_setting(default=None):
    """The row's range from the run's parameters, else the deck's own setting given on the command line."""
    value = os.environ.get("SIGNOFF_RANGE_SEL", default)
    if value is None:
        raise WaveError("SIGNOFF_RANGE_SEL is not set and no --range was given")
    setting = int(float(value))
    if setting not in WINDOW:
        raise WaveError(f"range {value} is neither 0 nor 1")
    return setting


def turning_points(time, linear, sw, level):
    """The linear current where each switching edge turns it: its peak at sw rising and its valley at sw falling."""
    rises = figures.crossings(time, sw, level, rising=True)
    falls = figures.crossings(time, sw, level, rising=False)
    if len(rises) < 3 or len(falls) < 3:
        raise WaveError(f"{len(rises)} rising and {len(falls)} falling edges, too few for the turning points")
    return rises, np.interp(rises, time, linear), falls, np.interp(falls, time, linear)


def effective_delays(time, linear, sw, level, high, low):
    """How long the linear current runs past each window edge before the switch turns it, from the
    overshoot and the slope between turning points. A feed-forward that decides early gives a negative delay."""
    rises, peaks, falls, valleys = turning_points(time, linear, sw, level)
    up, down = [], []
    for rise, peak in zip(rises, peaks):
        before = falls[falls < rise]
        if len(before):
            valley = valleys[len(before) - 1]
            up.append((peak - high) * (rise - before[-1]) / (peak - valley))
    for fall, valley in zip(falls, valleys):
        before = rises[rises < fall]
        if len(before):
            peak = peaks[len(before) - 1]
            down.append((low - valley) * (fall - before[-1]) / (peak - valley))
    if len(up) < 2 or len(down) < 2:
        raise WaveError("too few whole cycles for the effective delays")
    return float(np.median(up)), float(np.median(down)), float(np.median(peaks)), float(np.median(valleys))


def driver_delays(time, cmp, sw, level):
    """Median time from each edge of the comparator's output to the switch node's edge that it starts."""
    delays = []
    for rising in (True, False):
        decisions = figures.crossings(time, cmp, level, rising=rising)
        edges = figures.crossings(time, sw, level, rising=rising)
        found = [edges[edges > decision][0] - decision for decision in decisions if np.any(edges > decision)]
        if len(found) < 2:
            raise WaveError(f"{len(found)} {'rising' if rising else 'falling'} edges of sw follow the comparator, too few for the driver's delay")
        delays.append(float(np.median(found)))
    return delays


def measure(path, start, stop, setting, driver=False):
    waves = window(read(path, COLUMNS + ([COMPARATOR] if driver else []), until=stop), start, stop)
    time = waves["scale"]
    vout, sw, vin = waves["output"], waves["v(sw)"], waves["supply"]
    inductor, load = waves["i(linductor)"], waves["@iload[current]"]
    level = 0.5 * float(np.mean(vin))
    first, last = figures.whole_cycles(time, sw, level)
    result = {
        "ripple_mv": 1e3 * figures.peak_to_peak(vout),
        "fsw_mhz": 1e-6 * figures.frequency(time, sw, level),
        "inductor_share_pct": 100.0 * figures.mean_between(time, inductor, first, last) / figures.mean_between(time, load, first, last),
        "eff_pct": figures.efficiency(time, vout * load, vin * waves["i(lbond_vin)"], first, last),
    }
    high, low = WINDOW[setting]
    delay_high, delay_low, peak, valley = effective_delays(time, load - inductor, sw, level, high, low)
    result |= {"delay_high_ns": 1e9 * delay_high, "delay_low_ns": 1e9 * delay_low,
               "linear_peak_ma": 1e3 * peak, "linear_valley_ma": 1e3 * valley}
    result["vout_cycle_mean_v"] = figures.mean_between(time, vout, first, last)
    if driver:
        rise, fall = driver_delays(time, waves[COMPARATOR], sw, level)
        result |= {"driver_rise_ns": 1e9 * rise, "driver_fall_ns": 1e9 * fall}
    return result


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--waves", default="waves.txt")
    parser.add_argument("--window", nargs=2, type=float, required=True, metavar=("START", "STOP"))
    parser.add_argument("--figures", nargs="+", required=True)
    parser.add_argument("--range", help="the deck's range where the row sets none")
    args = parser.parse_args()
    path = os.path.join(run_folder(), args.waves)
    driver = any(name.startswith("driver_") for name in args.figures)
    result = measure(path, args.window[0], args.window[1], range_setting(args.range), driver)
    for name in args.figures:
        if name not in result:
            raise WaveError(f"no figure {name}")
        emit(name, result[name])


if __name__ == "__main__":
    main()
