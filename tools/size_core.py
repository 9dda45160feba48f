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
BIAS = 2.5e-6
Z_UNITS = 2
RATIO = 200
INDUCTOR = 47e-6
TRIPS = {0: (10e-6, 2.5e-6), 1: (5e-6, 1.25e-6)}
QUIESCENT_UNIT = 0.6e-3 / RATIO
FORWARD_DELAY = {0: 36e-9, 1: 15e-9}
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
        pair = at_current(gmid.Device(process, "nfet_01v8", 4.0), 2.5e-6, 40)
        load = at_current(gmid.Device(process, "pfet_01v8_lvt", 2.0), 2.5e-6, 4)
        sink = at_current(gmid.Device(process, "nfet_01v8", 4.0), BIAS + TRIPS[0][0], 16)
        print(f"  {corner}: pair 40/4 gm/ID {pair['gm_id_per_v']:.1f} VGS {pair['vgs_v']:.3f} V, tail at {VOUT - pair['vgs_v']:.2f} V; "
              f"sink 16/4 VGS {sink['vgs_v']:.3f} V at {1e6 * (BIAS + TRIPS[0][0]):.1f} uA; lvt load VSG {load['vgs_v']:.3f} V "
              f"(24/12, from the 2 um table at the same W/L) leaves {supply - load['vgs_v']:.2f} V on the diode side")
    offset = math.sqrt(2) * sigma_vt("nfet_01v8", 40, 4)
    print(f"  pair offset sigma {offset * 1e3:.2f} mV, 3 sigma {3 * offset * 1e3:.2f} mV; tools/trip_budget.py gives every term at each trip")


def decision():
    print("decision pair")
    for corner, (process, supply) in CORNERS.items():
        diode = at_current(gmid.Device(process, "pfet_01v8", 0.5), Z_UNITS * TRIPS[0][0], 16)
        print(f"  {corner}: pfet_01v8 diode 16/0.5 at {1e6 * Z_UNITS * TRIPS[0][0]:.0f} uA VSG {diode['vgs_v']:.3f} V, "
              f"decision node low at {supply - diode['vgs_v']:.2f} V")
    diode = at_current(gmid.Device("tt", "pfet_01v8", 0.5), Z_UNITS * TRIPS[1][1], 16)
    ratio = sigma_vt("pfet_01v8", 16, 0.5) * diode["gm_id_per_v"] * math.sqrt(1 + 1 / 2)
    node = (1 + 2 + 2) * diode["cgg_per_um_f"] * 16
    print(f"  beta ratio sigma {ratio * 100:.1f}%, sense node about {node * 1e15:.0f} fF")


def feed_forward():
    print("delay feed-forward")
    resistance = {setting: RATIO * INDUCTOR / (Z_UNITS * delay) for setting, delay in FORWARD_DELAY.items()}
    for setting, delay in FORWARD_DELAY.items():
        bound = (TRIPS[setting][0] - TRIPS[setting][1]) * RATIO * INDUCTOR / 1.95
        print(f"  range {setting}: R = {RATIO} L / ({Z_UNITS} x {delay * 1e9:.0f} ns) = {resistance[setting] / 1e3:.0f} kohm, "
              f"under the window's bound of {bound * 1e9:.0f} ns at 1.95 V")
    strips = {0: resistance[0] / 2, 1: (resistance[1] - resistance[0]) / 2}
    for setting, value in strips.items():
        print(f"  {'first' if setting == 0 else 'second'} pair of res_high_po 0.35 um strips: "
              f"{(value - RES_HIGH_PO[1]) / RES_HIGH_PO[0]:.1f} um each; range 0 shorts the second pair")
    capacitance = FORWARD_PERIOD / resistance[1]
    side = math.sqrt(capacitance * 1e15 / MIM_FF_PER_UM2)
    print(f"  C = {FORWARD_PERIOD * 1e6:.0f} us / R = {capacitance * 1e12:.1f} pF, cap_mim_m3_1 {side:.0f} um square")


def main():
    replica()
    conveyor()
    decision()
    feed_forward()


if __name__ == "__main__":
    main()
