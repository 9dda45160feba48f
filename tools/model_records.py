#!/usr/bin/env python3
"""Efficiency and ripple against load, and line regulation, from the behavioural model at tt."""
import argparse
import glob
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure import figures  # noqa: E402
from measure.model import model_deck  # noqa: E402
from measure.waves import WaveError, compile_model, read, run_deck, window  # noqa: E402

LOADS = [0.5e-3, 1e-3, 2e-3, 3e-3, 5e-3, 7.5e-3, 10e-3, 12.5e-3, 15e-3]
SUPPLIES = [1.65, 1.8, 1.95]
# bursts at light load repeat every few microseconds, so the mean is taken over 10 us
STOP, START = 20e-6, 10e-6
COLUMNS = ["output", "supply", "i(lbond_vin)", "@iload[current]"]


def printed(path):
    """Every 'name = number' line of a log."""
    with open(path) as handle:
        text = handle.read()
    return {match[1]: float(match[2]) for match in re.finditer(r"(?m)^(\w+) = (\S+)$", text)}


def model_log(run, setting, vdd):
    path = os.path.join(run, "spec", "model", f"tt_range_sel_{setting}_vdd_{vdd:g}", "command.log")
    if not os.path.exists(path):
        raise WaveError(f"no model run of range {setting} at {vdd:g} V: {path} is missing")
    return path


def summary(path, start, stop):
    waves = window(read(path, COLUMNS, until=stop), start, stop)
    time, vout = waves["scale"], waves["output"]
    efficiency = figures.efficiency(time, vout * waves["@iload[current]"], waves["supply"] * waves["i(lbond_vin)"], start, stop)
    return {"eff_pct": efficiency, "ripple_mv": 1e3 * figures.peak_to_peak(vout),
            "vout_v": figures.mean_between(time, vout, start, stop)}


def simulate(root, osdi, parameters, setting, vdd, load, folder, name):
    run_deck(folder, name, model_deck(root, osdi, parameters, setting, vdd, 27, load=load, stop=STOP, waves=f"{name}.txt"))
    return summary(os.path.join(folder, f"{name}.txt"), START, STOP)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--model", required=True, help="signoff sim output of the model bench at tt, both ranges")
    parser.add_argument("--transistors", required=True, help="signoff sim output of the efficiency bench at tt and 3 mA, both ranges")
    parser.add_argument("--out", default="doc/plots")
    parser.add_argument("--work", default="build/model_records/sweeps")
    args = parser.parse_args()
    root = os.getcwd()
    os.makedirs(args.work, exist_ok=True)
    osdi = compile_model(root, os.path.abspath(args.work))
    folder = os.path.abspath(args.work)
    rows, lines = [], []
    figure, axes = plt.subplots(2, 1, sharex=True, figsize=(6.4, 5.2))
    for setting in (0, 1):
        log = model_log(args.model, setting, 1.8)
        parameters = printed(log)
        sweep = [simulate(root, osdi, parameters, setting, 1.8, load, folder, f"range{setting}_load{index}")
                 for index, load in enumerate(LOADS)]
        for load, result in zip(LOADS, sweep):
            rows.append((setting, load, result))
        milli = [1e3 * load for load in LOADS]
        colour = ("tab:blue", "tab:green")[setting]
        axes[0].plot(milli, [result["eff_pct"] for result in sweep], marker="o", markersize=3, color=colour, label=f"model, range {setting}")
        axes[1].plot(milli, [result["ripple_mv"] for result in sweep], marker="o", markersize=3, color=colour, label=f"model, range {setting}")
        # transistor points at 15 mA (the model bench's own run) and 3 mA (efficiency bench)
        heavy = parameters["transistor_eff_pct"]
        found = glob.glob(os.path.join(args.transistors, "spec", "efficiency", f"tt_*range_sel_{setting}*", "waves.txt"))
        if len(found) != 1:
            raise WaveError(f"{len(found)} efficiency runs of range {setting} under {args.transistors}, not one")
        light = summary(found[0], 5e-6, 8e-6)
        axes[0].plot([3, 15], [light["eff_pct"], heavy], linestyle="none", marker="s", color=colour, label=f"transistors, range {setting}")
        lines.append((setting, light["eff_pct"], heavy))
        if setting == 0:
            # the model's set point is the transistors' own at each supply
            regulation = [(vdd, simulate(root, osdi, printed(model_log(args.model, setting, vdd)), setting, vdd, 15e-3,
                                         folder, f"line{index}")["vout_v"])
                          for index, vdd in enumerate(SUPPLIES)]
    axes[0].set_ylabel("efficiency (%)")
    axes[1].set_ylabel("ripple (mV)")
    axes[1].set_xlabel("load (mA)")
    axes[0].set_title("tt, 1.8 V, model from the block benches at tt, extracted core", fontsize=9)
    for axis in axes:
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(os.path.join(args.out, "model_efficiency.png"), dpi=80)
    print("range, load (mA), efficiency (%), ripple (mV), mean vout (V)")
    for setting, load, result in rows:
        print(f"{setting}, {1e3 * load:g}, {result['eff_pct']:.1f}, {result['ripple_mv']:.1f}, {result['vout_v']:.4f}")
    print("range, transistor efficiency at 3 mA (%), at 15 mA (%)")
    for setting, light, heavy in lines:
        print(f"{setting}, {light:.1f}, {heavy:.1f}")
    print("supply (V), mean vout at 15 mA, range 0 (V)")
    for vdd, vout in regulation:
        print(f"{vdd:g}, {vout:.5f}")
    change = regulation[-1][1] - regulation[0][1]
    print(f"line regulation = {1e3 * change / (SUPPLIES[-1] - SUPPLIES[0]):.3f} mV/V")


if __name__ == "__main__":
    main()
