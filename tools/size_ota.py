#!/usr/bin/env python3
"""Sizes of natrail_ota from the gm/ID tables."""
import math
import sys

import numpy as np

sys.path.insert(0, "tools")
from gmid import MISMATCH, UNIT_CURRENT, Device  # noqa: E402

TAIL_UNITS = 3
OUTPUT_UNITS = 9
VREF = 0.6
NFET_AVT = MISMATCH["nfet_01v8"]
LVT_AVT = MISMATCH["pfet_01v8_lvt"]
OFFSET_3SIGMA = 10e-3
PAIR = (50.0, 1.0)
LOAD = (8.0, 2.0)
DRIVER = (12.0, 0.35)
NULLING_LENGTH = 16.0
UNITY_GAIN = 45e6
LEVEL_SHIFTER = 1e-12
# output node parasitics beside the load and first-stage node, from the drawn widths
OUTPUT_PARASITIC = 0.1e-12
FIRST_PARASITIC = 0.06e-12
HIGH_PO_SHEET = 325.0
HIGH_PO_HEAD = 400.0
HIGH_PO_WIDTH = 0.69
MIM_DENSITY = 2e-15


def at_current(corner, device, size, current):
    width, length = size
    table = Device(corner, device, length).table
    vgs = float(np.interp(current / width, table["id_per_um_a"], table["vgs_v"]))
    return Device(corner, device, length).at_vgs(vgs)


def main():
    side = TAIL_UNITS * UNIT_CURRENT / 2
    output = OUTPUT_UNITS * UNIT_CURRENT
    print(f"current: tail {TAIL_UNITS} units, output {OUTPUT_UNITS} units, {1e6 * (2 * side + output):.0f} uA")

    # offset from the pair and the mirror load
    pair_sigma = math.sqrt(2) * LVT_AVT / math.sqrt(PAIR[0] * PAIR[1])
    load_sigma = math.sqrt(2) * NFET_AVT / math.sqrt(LOAD[0] * LOAD[1])

    # the miller capacitor is set at ff, the corner with the lowest pair gm/id
    ff_pair = at_current("ff", "pfet_01v8_lvt", PAIR, side)
    miller = ff_pair["gm_id_per_v"] * side / (2 * math.pi * UNITY_GAIN)
    print(f"miller {1e12 * miller:.2f} pF, {math.sqrt(miller / MIM_DENSITY):.1f} um square")

    for corner, supply in (("tt", 1.8), ("ss", 1.65), ("ff", 1.95)):
        pair = at_current(corner, "pfet_01v8_lvt", PAIR, side)
        load = at_current(corner, "nfet_01v8", LOAD, side)
        tail = at_current(corner, "pfet_01v8", (8.0, 2.0), UNIT_CURRENT)
        gm_pair = pair["gm_id_per_v"] * side
        offset = math.hypot(pair_sigma, load_sigma * load["gm_id_per_v"] / pair["gm_id_per_v"])

        # headroom of the tail and the pair
        tail_room = supply - VREF - pair["vgs_v"]
        pair_room = VREF + pair["vgs_v"] - load["vgs_v"]

        # narrow driver for a small first-stage node; its gate error is divided by the first stage's gain
        driver = at_current(corner, "nfet_01v8", DRIVER, output)
        driver_width = DRIVER[0]
        gm_driver = driver["gm_id_per_v"] * output
        first_gain = pair["gm_id_per_v"] / (pair["gds_id_per_v"] + load["gds_id_per_v"])
        systematic = (driver["vgs_v"] - load["vgs_v"]) / first_gain

        # second pole, then the nulling zero that sits near it
        first = FIRST_PARASITIC + driver_width * driver["cgg_per_um_f"]
        second = LEVEL_SHIFTER + OUTPUT_PARASITIC
        pole = gm_driver * miller / (first * second + miller * (first + second)) / (2 * math.pi)
        cancel = (1 + (first + second) / miller) / gm_driver
        nulling = HIGH_PO_HEAD + HIGH_PO_SHEET * NULLING_LENGTH / HIGH_PO_WIDTH
        zero = 1 / (2 * math.pi * miller * (nulling - 1 / gm_driver))
        third = 1 / (2 * math.pi * nulling * first)

        print(f"{corner}: pair vsg {pair['vgs_v']:.3f} V gm/id {pair['gm_id_per_v']:.1f}, "
              f"tail has {tail_room:.2f} V for vdsat {tail['vgs_v'] - tail['vth_v']:.2f} V, pair vsd {pair_room:.2f} V")
        print(f"  offset sigma {1e3 * offset:.2f} mV, 3 sigma {3e3 * offset:.1f} mV of {1e3 * OFFSET_3SIGMA:.0f} mV")
        print(f"  driver gm/id {driver['gm_id_per_v']:.1f}, gm {1e3 * gm_driver:.2f} mS, "
              f"gate {1e3 * (driver['vgs_v'] - load['vgs_v']):+.0f} mV from the mirror, {1e3 * systematic:+.2f} mV at the input")
        print(f"  unity gain {1e-6 * gm_pair / (2 * math.pi * miller):.0f} MHz, "
              f"second pole {1e-6 * pole:.0f} MHz before the nulling zero")
        print(f"  nulling {nulling / 1e3:.1f} kohm puts the zero at {1e-6 * zero:.0f} MHz "
              f"({cancel / 1e3:.1f} kohm would sit on the pole), next pole {1e-6 * third:.0f} MHz")
        current_for_pole = output * 150e6 / pole
        print(f"  output current for a 150 MHz second pole without the zero: {1e6 * current_for_pole:.0f} uA")


if __name__ == "__main__":
    main()
