#!/usr/bin/env python3
"""Follower current and width of natrail_lshift, from the gm/ID tables."""
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gmid  # noqa: E402

UNIT_CURRENT = 5e-6
GATE_CAPACITANCE = 8e-12
CROSSOVER = 22e6
POLE_RATIO = 5
OUTPUT_UNITS = 200
FOLLOWER_UNITS = 40
FOLLOWER_CURRENT = 150e-6


def main():
    needed = 2 * math.pi * POLE_RATIO * CROSSOVER * GATE_CAPACITANCE
    print(f"gn and gp poles at {POLE_RATIO} x {CROSSOVER / 1e6:.0f} MHz over {GATE_CAPACITANCE * 1e12:.0f} pF need {needed * 1e3:.1f} mS")
    for corner in ("tt", "ss", "ff"):
        native = gmid.Device(corner, "nfet_03v3_nvt", 0.9, 1.1)
        density = FOLLOWER_CURRENT / (FOLLOWER_UNITS * 55)
        index = min(range(len(native.table["id_per_um_a"])), key=lambda k: abs(native.table["id_per_um_a"][k] - density))
        gm = native.table["gm_id_per_v"][index] * FOLLOWER_CURRENT
        print(f"  {corner}: native follower of {FOLLOWER_UNITS} units at {FOLLOWER_CURRENT * 1e6:.0f} uA, gm {gm * 1e3:.1f} mS, "
              f"pole {gm / (2 * math.pi * GATE_CAPACITANCE) / 1e6:.0f} MHz")
    quiescent = OUTPUT_UNITS * FOLLOWER_CURRENT / FOLLOWER_UNITS
    print(f"translinear quiescent {OUTPUT_UNITS} x {FOLLOWER_CURRENT * 1e6:.0f} uA / {FOLLOWER_UNITS} = {quiescent * 1e3:.2f} mA "
          f"before body effect, which the native follower's lower source lowers to about 0.4 mA")
    print(f"follower sources: {FOLLOWER_CURRENT / UNIT_CURRENT:.0f} units of {UNIT_CURRENT * 1e6:.0f} uA each side")


if __name__ == "__main__":
    main()
