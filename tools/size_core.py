#!/usr/bin/env python3
"""Sizes of natrail_core from the gm/ID tables, printed with their reasons."""
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gmid  # noqa: E402

CORNERS = {"tt": ("tt", 1.8), "ss_cold": ("ss", 1.65), "ff_hot": ("ff", 1.95)}
VOUT = 1.1
BIAS = 5e-6
RATIO = 200
INDUCTOR = 47e-6
TRIPS = {0: (10e-6, 2.5e-6), 1: (5e-6, 1.25e-6)}
QUIESCENT_UNIT = 0.4e-3 / RATIO
FORWARD_DELAY = 30e-9
FORWARD_PERIOD = 2e-6
RES_HIGH_PO = (994.9, 963.0)
MIM_FF_PER_UM2 = 2.0


def at_current(device, current, width):
    """Table values at a drain current in a device of the given width, on the rising part of the sweep."""
    density = device.table["id_per_um_a"]
    rising = slice(int(np.argmin(density)), len(density))
    target = math.log(current / width)
    return {key: float(np.interp(target, np.log(density[rising]), column[rising])) for key, column in device.table.items()}


def sigma_vt(name, width, length, count=1):
    return gmid.MISMATCH[name] / math.sqrt(width * length * count)


def replica():
    print("replica unit")
    for corner, (process, _) in CORNERS.items():
        native = at_current(gmid.Device(process, "nfet_03v3_nvt", 0.9, 1.1), QUIESCENT_UNIT, 55)
        low = at_current(gmid.Device(process, "pfet_01v8_lvt", 0.5), QUIESCENT_UNIT, 30)
        conductance = (native["gm_id_per_v"] + low["gm_id_per_v"]) * QUIESCENT_UNIT
        print(f"  {corner}: native 55/0.9 and lvt 30/0.5 at {QUIESCENT_UNIT * 1e6:.1f} uA give {conductance * 1e6:.0f} uS, so each mV "
              f"of x offset is {conductance * 1e-3 / TRIPS[1][1] * 100:.0f}% of the range 1 lower trip")


def conveyor():
    print("conveyor error amplifier")
    for corner, (process, supply) in CORNERS.items():
        pair = at_current(gmid.Device(process, "nfet_01v8", 2.0), BIAS / 2, 20)
        load = at_current(gmid.Device(process, "pfet_01v8_lvt", 2.0), BIAS / 2, 6)
        sink = at_current(gmid.Device(process, "nfet_01v8", 1.0), BIAS + TRIPS[0][0], 8)
        print(f"  {corner}: pair 20/2 gm/ID {pair['gm_id_per_v']:.1f} VGS {pair['vgs_v']:.3f} V, tail at {VOUT - pair['vgs_v']:.2f} V; "
              f"sink 8/1 VGS {sink['vgs_v']:.3f} V at 15 uA; lvt load VSG {load['vgs_v']:.3f} V leaves "
              f"{supply - load['vgs_v']:.2f} V on the diode side")
    offset = math.sqrt(2) * sigma_vt("nfet_01v8", 20, 2)
    print(f"  pair offset sigma {offset * 1e3:.2f} mV, 3 sigma {3 * offset * 1e3:.2f} mV against 1 mV (a pair of 180 um2 each meets it)")


def decision():
    print("decision pair")
    for corner, (process, supply) in CORNERS.items():
        diode = at_current(gmid.Device(process, "pfet_01v8_lvt", 2.0), TRIPS[0][0], 2)
        print(f"  {corner}: diode 2/2 at 10 uA VSG {diode['vgs_v']:.3f} V, decision node low at {supply - diode['vgs_v']:.2f} V")
    diode = at_current(gmid.Device("tt", "pfet_01v8_lvt", 2.0), TRIPS[1][1], 2)
    ratio = sigma_vt("pfet_01v8_lvt", 2, 2) * diode["gm_id_per_v"] * math.sqrt(1 + 1 / 2)
    node = (1 + 2 + 0.5) * diode["cgg_per_um_f"] * 2
    print(f"  beta ratio sigma {ratio * 100:.1f}% (budget 2.5%), sense node about {node * 1e15:.0f} fF")


def feed_forward():
    print("delay feed-forward")
    resistance = RATIO * INDUCTOR / FORWARD_DELAY
    length = (resistance / 4 - RES_HIGH_PO[1]) / RES_HIGH_PO[0]
    capacitance = FORWARD_PERIOD / resistance
    side = math.sqrt(capacitance * 1e15 / MIM_FF_PER_UM2)
    print(f"  R = {RATIO} L / {FORWARD_DELAY * 1e9:.0f} ns = {resistance / 1e3:.0f} kohm, four res_high_po 0.35 um strips of {length:.1f} um")
    print(f"  C = {FORWARD_PERIOD * 1e6:.0f} us / R = {capacitance * 1e12:.1f} pF, cap_mim_m3_1 {side:.0f} um square")


def main():
    replica()
    conveyor()
    decision()
    feed_forward()


if __name__ == "__main__":
    main()
