#!/usr/bin/env python3
"""Sizes of natrail_core from the gm/ID tables, printed with their reasons."""
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gmid  # noqa: E402
import sweep_tables  # noqa: E402

LVT_TABLES = os.environ.get("NATRAIL_LVT_TABLES", "build/dev/core/tables")

# per-device threshold mismatch in mV um, from the kit's models
MISMATCH = {"nfet_01v8": 3.356, "pfet_01v8": 5.856, "pfet_01v8_lvt": 10.89, "nfet_03v3_nvt": 6.0 * 1.37}

CORNERS = {"tt": ("tt", 1.8, 27), "ss_cold": ("ss", 1.65, -40), "ff_hot": ("ff", 1.95, 105)}
VOUT = 1.1
BIAS = 5e-6
TRIPS = {0: (10e-6, 2.5e-6), 1: (5e-6, 1.25e-6)}


def lvt_tables():
    # sweep_tables.py has no lvt device, so its sweep is reused here for pfet_01v8_lvt alone
    if all(os.path.exists(os.path.join(LVT_TABLES, f"gmid_{c}.csv")) for c in ("tt", "ss", "ff")):
        return
    os.makedirs(LVT_TABLES, exist_ok=True)
    sweep_tables.DEVICES = [("pfet_01v8_lvt", -1, [0.5, 1.0, 2.0], [0.0])]
    for corner in ("tt", "ss", "ff"):
        sweep_tables.sweep(corner, LVT_TABLES)


def device(corner, name, length, vsb=0.0):
    gmid.TABLE_DIR = LVT_TABLES if name == "pfet_01v8_lvt" else os.environ.get("NATRAIL_TABLES", "build/tables")
    return gmid.Device(corner, name, length, vsb)


def at_current(dev, current, width):
    """Table values at a drain current in a device of the given width."""
    # below the density minimum the sweep sees junction leakage, so only the rising part is used
    density = dev.table["id_per_um_a"]
    rising = slice(int(np.argmin(density)), len(density))
    target = math.log(current / width)
    values = {}
    for key, column in dev.table.items():
        values[key] = float(np.interp(target, np.log(density[rising]), column[rising]))
    return values


def sigma_vt(name, width, length, count=1):
    return MISMATCH[name] * 1e-3 / math.sqrt(width * length * count)


def main():
    lvt_tables()

    # the tables' rows at VSB = 1.1 V have the body forward biased, so the VSB = 0 rows are used
    print("replica")
    native = device("ss", "nfet_03v3_nvt", 0.9)
    replica = at_current(native, 1.6e-6, 55)
    print(f"  replica native at 1.6 uA: gm/ID {replica['gm_id_per_v']:.1f} /V, each mV of x offset is "
          f"{replica['gm_id_per_v'] * 1.6e-6 * 1e-3 / 1.25e-6 * 100:.1f}% of the range 1 lower trip")

    print("conveyor")
    for corner, (process, supply, _) in CORNERS.items():
        lvt = device(process, "pfet_01v8_lvt", 1.0)
        nfet = device(process, "nfet_01v8", 2.0)
        for current in (BIAS + TRIPS[1][1], BIAS + TRIPS[0][0]):
            pair = at_current(lvt, current, 60)
            mirror = at_current(nfet, current, 24)
            gate = VOUT - pair["vgs_v"]
            print(f"  {corner} {current * 1e6:4.1f} uA: lvt 60/1 VSG {pair['vgs_v']:.3f} gm/ID {pair['gm_id_per_v']:.1f}, "
                  f"nfet 24/2 VGS {mirror['vgs_v']:.3f}, gate {gate:.3f} V against mirror {mirror['vgs_v']:.3f} V "
                  f"(drain mismatch {mirror['vgs_v'] - gate:+.3f} V)")
    lvt = at_current(device("tt", "pfet_01v8_lvt", 1.0), 15e-6, 60)
    nfet = at_current(device("tt", "nfet_01v8", 2.0), 15e-6, 24)
    offset = math.hypot(math.sqrt(2) * sigma_vt("pfet_01v8_lvt", 60, 1),
                        math.sqrt(2) * sigma_vt("nfet_01v8", 24, 2) * nfet["gm_id_per_v"] / lvt["gm_id_per_v"])
    gate_cap = 2 * lvt["cgg_per_um_f"] * 60
    gm = lvt["gm_id_per_v"] * 15e-6
    print(f"  x offset sigma {offset * 1e3:.2f} mV (budget 0.33 mV), gate node {gate_cap * 1e15:.0f} fF over "
          f"{gm * 1e6:.0f} uS is {gate_cap / gm * 1e9:.1f} ns")

    print("standing bias and subtraction")
    pfet = device("tt", "pfet_01v8", 4.0)
    unit = at_current(device("tt", "pfet_01v8", 2.0), BIAS, 8)
    source = at_current(pfet, BIAS, 16)
    error = math.sqrt(2) * sigma_vt("pfet_01v8", 16, 4) * source["gm_id_per_v"] * BIAS
    print(f"  16/4 at 5 uA: VSG {source['vgs_v']:.3f} V (unit 8/2 {unit['vgs_v']:.3f} V), pair error sigma "
          f"{error * 1e9:.0f} nA, {error / TRIPS[1][1] * 100:.1f}% of the range 1 lower trip")

    print("decision pair")
    for corner, (process, supply, _) in CORNERS.items():
        lvt = device(process, "pfet_01v8_lvt", 2.0)
        diode = at_current(lvt, TRIPS[0][0], 4)
        print(f"  {corner}: diode 4/2 at 10 uA VSG {diode['vgs_v']:.3f} V, decision node low at "
              f"{supply - diode['vgs_v']:.2f} V, gm/ID {diode['gm_id_per_v']:.1f}")
    lvt = device("tt", "pfet_01v8_lvt", 2.0)
    diode = at_current(lvt, TRIPS[1][1], 4)
    per_device = sigma_vt("pfet_01v8_lvt", 4, 2) * diode["gm_id_per_v"]
    ratio = per_device * math.sqrt(1 + 1 / 2)
    node = (1 + 2 + 0.5) * diode["cgg_per_um_f"] * 4
    slew = node * diode["vgs_v"] / (0.25 * TRIPS[0][0])
    print(f"  beta ratio sigma {ratio * 100:.1f}% (budget 2.5%), sense node about {node * 1e15:.0f} fF, "
          f"slew to the diode voltage on 25% overdrive {slew * 1e9:.0f} ns")


if __name__ == "__main__":
    main()
