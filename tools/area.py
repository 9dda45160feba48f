#!/usr/bin/env python3
"""Area of each block of natrail: the core as drawn, every other block estimated from its devices."""
import argparse
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BLOCKS = ["natrail_bias", "natrail_softstart", "natrail_ota", "natrail_lshift", "natrail_zcd", "natrail_driver",
          "natrail_power", "natrail_divider", "natrail_cout", "natrail_pulldown"]

# footprint added to each device's drawn width and length, in um
# A finger takes its contacted diffusion on both sides and its spacing to the next (the kit's licon and
# diff rules give about 0.5 um a side for the 1.8 V devices, more for the thick-oxide ones), a MIM plate
# its spacing to the next plate, and a poly resistor its contacted heads.
MARGIN = {"fet": (1.0, 0.6), "thick": (1.4, 1.0), "cap": (1.2, 1.2), "res": (0.8, 1.4)}
# routing, taps and wells, over the sum of the transistors' and resistors' footprints
# MIM plates tile the top metal in arrays of their own and take no more than their spacing.
WIRING = {"fet": 1.6, "thick": 1.6, "res": 1.6, "cap": 1.0}


def kind(model):
    if "cap_mim" in model:
        return "cap"
    if "res_" in model:
        return "res"
    if "g5v0d10v5" in model or "nvt" in model:
        return "thick"
    return "fet"


def block_area(path):
    """Footprint of a cell's kit devices in um2, with each multiplier and the wiring counted."""
    with open(path) as handle:
        text = re.sub(r"\n\+", " ", handle.read())
    total = 0.0
    for line in text.splitlines():
        match = re.match(r"x\S+\s.*?sky130_fd_pr__(\S+)(.*)", line)
        if not match:
            continue
        values = dict(re.findall(r"\b(w|l|m|mult)=([\d.]+)", match.group(2)))
        if "w" not in values or "l" not in values:
            raise SystemExit(f"{path}: a device without w and l: {line.strip()[:60]}")
        extra_width, extra_length = MARGIN[kind(match.group(1))]
        count = float(values.get("m", values.get("mult", 1)))
        total += WIRING[kind(match.group(1))] * count * (float(values["w"]) + extra_width) * (float(values["l"]) + extra_length)
    return total


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--core", type=float, required=True, help="natrail_core's drawn area in um2, as tools/draw_core.py prints it")
    args = parser.parse_args()
    rows = [("natrail_core", args.core, "drawn")]
    for block in BLOCKS:
        rows.append((block, block_area(os.path.join(ROOT, "cells", f"{block}.sp")), "estimated"))
    width = max(len(name) for name, _, _ in rows)
    for name, area, how in rows:
        print(f"{name:<{width}}  {area:10.0f} um2  {how}")
    print(f"{'natrail':<{width}}  {sum(area for _, area, _ in rows):10.0f} um2  sum")
    return 0


if __name__ == "__main__":
    sys.exit(main())
