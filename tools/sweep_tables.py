#!/usr/bin/env python3
"""Sweep the kit's devices into gm/ID tables under build/tables (generated, not committed)."""
import argparse
import os
import subprocess
import sys
import tempfile

import numpy as np

KIT_LIB = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")

CORNERS = {"tt": ("tt", 27), "ss": ("ss", -40), "ff": ("ff", 105)}

# device, polarity, lengths in um, source-to-body voltages
DEVICES = [
    ("nfet_01v8", 1, [0.15, 0.35, 0.5, 1.0, 2.0, 4.0], [0.0]),
    ("pfet_01v8", -1, [0.15, 0.5, 1.0, 2.0, 4.0], [0.0]),
    ("pfet_01v8_lvt", -1, [0.35, 0.5, 1.0, 2.0], [0.0]),
    ("nfet_03v3_nvt", 1, [0.5, 0.9], [0.0, 1.1]),
]
WIDTH = 10.0
VDS = 0.6
FIELDS = ["id", "gm", "gds", "cgg", "vth"]


def instances():
    for device, polarity, lengths, body in DEVICES:
        for length in lengths:
            for vsb in body:
                yield device, polarity, length, vsb


def deck(process, temp, out_file):
    lines = [f"gm/id sweep {process} {temp}", f".lib {KIT_LIB} {process}", f".temp {temp}", "vg g 0 0"]
    saves = []
    for index, (device, polarity, length, vsb) in enumerate(instances()):
        # the source sits vsb above the body for n devices and below it for p devices
        source = polarity * vsb
        lines.append(f"vs{index} s{index} 0 {source}")
        lines.append(f"vd{index} d{index} 0 {source + polarity * VDS}")
        lines.append(f"eg{index} g{index} 0 vol='{source} + {polarity}*v(g)'")
        lines.append(f"x{index} d{index} g{index} s{index} 0 sky130_fd_pr__{device} w={WIDTH} l={length}")
        saves += [f"@m.x{index}.msky130_fd_pr__{device}[{field}]" for field in FIELDS]
    lines += [".control", "set num_threads=1", "save " + " ".join(saves), "dc vg -0.5 1.8 0.01",
              "set wr_singlescale", "set wr_vecnames", "wrdata " + out_file + " " + " ".join(saves), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep(corner, out_dir):
    process, temp = CORNERS[corner]
    with tempfile.TemporaryDirectory() as work:
        raw = os.path.join(work, "sweep.txt")
        deck_path = os.path.join(work, "sweep.sp")
        with open(deck_path, "w") as handle:
            handle.write(deck(process, temp, raw))
        result = subprocess.run(["ngspice", "-b", deck_path], capture_output=True, text=True, cwd=work)
        if result.returncode != 0 or not os.path.exists(raw):
            sys.exit(f"sweep failed at {corner}:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
        data = np.loadtxt(raw, skiprows=1)
    vgs = data[:, 0]
    rows = []
    for index, (device, polarity, length, vsb) in enumerate(instances()):
        block = data[:, 1 + index * len(FIELDS): 1 + (index + 1) * len(FIELDS)]
        ident, gm, gds, cgg, vth = (np.abs(block[:, k]) for k in range(len(FIELDS)))
        for k in range(len(vgs)):
            rows.append((device, length, vsb, vgs[k], ident[k] / WIDTH, gm[k] / max(ident[k], 1e-18),
                         gds[k] / max(ident[k], 1e-18), cgg[k] / WIDTH, gm[k] / (2 * np.pi * max(cgg[k], 1e-21)), vth[k]))
    path = os.path.join(out_dir, f"gmid_{corner}.csv")
    with open(path, "w") as handle:
        handle.write("device,l_um,vsb_v,vgs_v,id_per_um_a,gm_id_per_v,gds_id_per_v,cgg_per_um_f,ft_hz,vth_v\n")
        for row in rows:
            handle.write("%s,%g,%g,%.4f,%.6e,%.6e,%.6e,%.6e,%.6e,%.5f\n" % row)
    return path


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/tables")
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS))
    args = parser.parse_args()
    os.makedirs(args.out, exist_ok=True)
    for corner in args.corner or sorted(CORNERS):
        print(sweep(corner, args.out))


if __name__ == "__main__":
    main()
