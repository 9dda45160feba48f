#!/usr/bin/env python3
"""Draw the datasheet's plots from the waveform files of a sign-off run."""
import argparse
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
    waves = read(path, ["v(vout)", "v(sw)", "i(linductor)", "@iload[current]"])
    time = waves["scale"]
    keep = (time >= start) & (time <= stop)
    micro = 1e6 * time[keep]
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(6.4, 5.2))
    axes[0].plot(micro, waves["v(vout)"][keep], linewidth=0.8)
    axes[0].set_ylabel("vout (V)")
    axes[1].plot(micro, 1e3 * waves["i(linductor)"][keep], linewidth=0.8, label="inductor")
    axes[1].plot(micro, 1e3 * (waves["@iload[current]"] - waves["i(linductor)"])[keep], linewidth=0.8, label="linear stage")
    axes[1].set_ylabel("current (mA)")
    axes[1].legend(loc="center right", fontsize=8)
    axes[2].plot(micro, waves["v(sw)"][keep], linewidth=0.8)
    axes[2].set_ylabel("sw (V)")
    finish(figure, axes, title, out)


def step(path, out, title):
    waves = read(path, ["v(vout)", "@iload[current]"])
    micro = 1e6 * waves["scale"]
    figure, axes = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.0))
    axes[0].plot(micro, waves["v(vout)"], linewidth=0.8)
    axes[0].set_ylabel("vout (V)")
    axes[1].plot(micro, 1e3 * waves["@iload[current]"], linewidth=0.8)
    axes[1].set_ylabel("load (mA)")
    finish(figure, axes, title, out)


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


if __name__ == "__main__":
    main()
