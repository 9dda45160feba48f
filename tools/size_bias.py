#!/usr/bin/env python3
"""Sizes of natrail_bias from the gm/ID tables."""
import math
import sys

import numpy as np

sys.path.insert(0, "tools")
from gmid import MISMATCH, NFET_UNIT, PFET_UNIT, UNIT_CURRENT, Device  # noqa: E402

NFET_AVT = MISMATCH["nfet_01v8"]
PFET_AVT = MISMATCH["pfet_01v8"]
STRING = 4
DIODE_STRINGS = 4
LEG_STRINGS = 2
SINK_STRINGS = 8
LOAD = 2e-12
PAD = 1e-12
READY_CAP = 0.58e-12


def unit_point(corner, device, size):
    width, length = size
    table = Device(corner, device, length).table
    vgs = float(np.interp(UNIT_CURRENT / width, table["id_per_um_a"], table["vgs_v"]))
    return Device(corner, device, length).at_vgs(vgs)


def main():
    for corner in ("tt", "ss", "ff"):
        nfet = unit_point(corner, "nfet_01v8", NFET_UNIT)
        pfet = unit_point(corner, "pfet_01v8", PFET_UNIT)
        unit_sigma = nfet["gm_id_per_v"] * NFET_AVT / math.sqrt(NFET_UNIT[0] * NFET_UNIT[1])
        pfet_sigma = pfet["gm_id_per_v"] * PFET_AVT / math.sqrt(PFET_UNIT[0] * PFET_UNIT[1])

        # a string averages its four draws, strings in parallel average again
        leg = unit_sigma / math.sqrt(STRING * LEG_STRINGS)
        diode = unit_sigma / math.sqrt(STRING * DIODE_STRINGS)
        sink = unit_sigma / math.sqrt(STRING * SINK_STRINGS)
        range_leg = math.hypot(leg, diode)
        pbias_chain = math.sqrt(diode ** 2 + sink ** 2 + pfet_sigma ** 2 / 2)
        nbias_chain = math.sqrt(pbias_chain ** 2 + pfet_sigma ** 2 / 4 + unit_sigma ** 2 / 4)

        # the iref node carries every string gate and the pad
        strings = DIODE_STRINGS + 2 * LEG_STRINGS + SINK_STRINGS
        iref_cap = strings * STRING * NFET_UNIT[0] * nfet["cgg_per_um_f"] + PAD
        iref_rise = iref_cap * nfet["vgs_v"] / UNIT_CURRENT
        pbias_fall = (LOAD + 2 * PFET_UNIT[0] * pfet["cgg_per_um_f"]) * pfet["vgs_v"] / (2 * UNIT_CURRENT)

        print(f"{corner}: unit nfet vgs {nfet['vgs_v']:.3f} V gm/id {nfet['gm_id_per_v']:.1f}, "
              f"unit pfet vsg {pfet['vgs_v']:.3f} V gm/id {pfet['gm_id_per_v']:.1f}")
        print(f"  unit current sigma nfet {100 * unit_sigma:.2f}%, pfet {100 * pfet_sigma:.2f}%")
        print(f"  range leg of {LEG_STRINGS} strings against a diode of {DIODE_STRINGS}: sigma {100 * range_leg:.2f}% (aim 1%)")
        print(f"  pbias diode current sigma {100 * pbias_chain:.2f}%, nbias diode {100 * nbias_chain:.2f}%")
        print(f"  iref node {1e12 * iref_cap:.2f} pF rises in {1e9 * iref_rise:.0f} ns, "
              f"pbias falls in {1e9 * pbias_fall:.0f} ns with {SINK_STRINGS} strings")
        print(f"  ready ramp {1e9 * READY_CAP * 0.9 / (UNIT_CURRENT / 2):.0f} ns on {1e12 * READY_CAP:.2f} pF")

    supply = (SINK_STRINGS / DIODE_STRINGS + 4 + 1) * UNIT_CURRENT
    print(f"supply from vin: pbias diode 10 uA, nbias source 20 uA, ready 5 uA, {1e6 * supply:.0f} uA of 100 uA")


if __name__ == "__main__":
    main()
