#!/usr/bin/env python3
"""Draw the datasheet's plots from the waveform files of a sign-off run."""
import argparse
import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure.waves import read  # noqa: E402


def finish(figure, axes, title, out):
    axes[-1].set_xlabel("time (us)")
    axes[0].set_title(title, fontsize=9)
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=80)


def switching(path, out, start, stop, title):
    waves = read(path, ["output", "v(sw)", "i(linductor)", "@iload[current]"])
    time = waves["scale"]
    keep = (time >= start) & (time <= stop)
    micro = 1e6 * time[keep]
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(6.4, 5.2))
    axes[0].plot(micro, waves["output"][keep], linewidth=0.8)
    axes[0].set_ylabel("vout (V)")
    axes[1].plot(micro, 1e3 * waves["i(linductor)"][keep], linewidth=0.8, label="inductor")
    axes[1].plot(micro, 1e3 * (waves["@iload[current]"] - waves["i(linductor)"])[keep], linewidth=0.8, label="linear stage")
    axes[1].set_ylabel("current (mA)")
    axes[1].legend(loc="center right", fontsize=8)
    axes[2].plot(micro, waves["v(sw)"][keep], linewidth=0.8)
    axes[2].set_ylabel("sw (V)")
    finish(figure, axes, title, out)


def step(path, out, title):
    waves = read(path, ["output", "@iload[current]"])
    micro = 1e6 * waves["scale"]
    figure, axes = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.0))
    axes[0].plot(micro, waves["output"], linewidth=0.8)
    axes[0].set_ylabel("vout (V)")
    axes[1].plot(micro, 1e3 * waves["@iload[current]"], linewidth=0.8)
    axes[1].set_ylabel("load (mA)")
    finish(figure, axes, title, out)


def trips(path, out, title):
    """Each sample's trip ratios, by corner and range, against the rows' band."""
    values = {}
    with open(path) as handle:
        next(handle)
        for row in csv.reader(handle):
            if row[0] in ("trip_high", "trip_low"):
                corner, setting = row[1].split()[:2]
                values.setdefault((row[0], setting, corner), []).append(float(row[2]))
    if not values:
        raise SystemExit(f"{path} holds no trip values")
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    labels = []
    for index, key in enumerate(sorted(values)):
        samples = values[key]
        axis.plot(np.full(len(samples), index), samples, "o", markersize=3, alpha=0.6,
                  color="tab:blue" if key[0] == "trip_high" else "tab:orange")
        labels.append(f"{key[0][5:]} {key[1][-1]} {key[2]}")
    axis.axhline(0.7, color="black", linewidth=0.8)
    axis.axhline(1.3, color="black", linewidth=0.8)
    axis.set_xticks(range(len(labels)), labels, rotation=60, fontsize=7, ha="right")
    axis.set_ylabel("trip over window edge")
    axis.set_title(title, fontsize=9)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=80)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", required=True, help="the sign-off output folder, build/signoff/natrail")
    parser.add_argument("--out", default="doc/plots")
    args = parser.parse_args()
    os.makedirs(args.out, exist_ok=True)
    spec = os.path.join(args.run, "spec")
    for setting in (0, 1):
        switching(os.path.join(spec, "ripple", f"tt_range_sel_{setting}", "waves.txt"),
                  os.path.join(args.out, f"switching_range{setting}.png"), 6e-6, 7e-6,
                  f"ripple bench, tt, range {setting}, 15 mA, extracted core")
    step(os.path.join(spec, "step", "tt_range_sel_0", "waves.txt"), os.path.join(args.out, "step_range0.png"),
         "step bench, tt, range 0, extracted core")
    trips(os.path.join(spec, "values.csv"), os.path.join(args.out, "trip_spread.png"),
          "trip bench, 20 mismatch samples a corner, extracted core")


if __name__ == "__main__":
    main()
