#!/usr/bin/env python3
"""Trip budget of the sensing chain: each term's sigma at the lower trip of each range, from
operating points of the linear stage and the kit's threshold mismatch."""
import math
import os
import re
import subprocess
import sys
import tempfile

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gmid  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT_LIB = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
CORNERS = {"tt": ("tt", 1.8, 27), "ss_cold": ("ss", 1.65, -40), "ff_hot": ("ff", 1.95, 105)}
RATIO = 200
Z_UNITS = 2
# lower trip of each range, as linear-stage current
LOWER_TRIP = {0: 0.5e-3, 1: 0.25e-3}

# instance, kit device, w, l in um
DEVICES = {
    "replicahigh": ("nfet_03v3_nvt", 55, 0.9),
    "replicalow": ("pfet_01v8_lvt", 30, 0.5),
    "pairx": ("nfet_01v8", 40, 4),
    "loadx": ("pfet_01v8_lvt", 24, 12),
    "sinkx": ("nfet_01v8", 16, 4),
    "sinkz1": ("nfet_01v8", 16, 4),
    "biasx": ("pfet_01v8", 16, 8),
    "biasz1": ("pfet_01v8", 16, 8),
    "diodereference": ("pfet_01v8", 16, 0.5),
    "bias.xdiode1_4": ("nfet_01v8", 3, 2),
}
# the iref diode and each comparator leg are four strings of four 3 um by 2 um units
STRING_UNIT = (3, 2)


def sigma_vt(device, width, length, count=1):
    return gmid.MISMATCH[device] / math.sqrt(width * length * count)


def probe(name):
    device = DEVICES[name][0]
    path = f"x{name}" if "." in name else f"xcore.x{name}"
    return f"@m.{path}.msky130_fd_pr__{device}"


def deck(process, supply, temp, range_sel, current):
    saves = " ".join(f"{probe(name)}[{field}]" for name in DEVICES for field in ("gm", "id"))
    return f"""trip budget operating point
.lib {KIT_LIB} {process}
.temp {temp}
.param vdd={supply} range_sel={range_sel} trim_code=8 cext=20p
.include {ROOT}/benches/board.sp
.include {ROOT}/benches/linear.sp
xota vin_die 0 vref fb ota_out pbias natrail_ota
iload vout 0 {current}
.include {ROOT}/cells/natrail_bias.sp
.include {ROOT}/cells/natrail_ota.sp
.include {ROOT}/cells/natrail_lshift.sp
.include {ROOT}/cells/natrail_core.sp
.include {ROOT}/cells/natrail_divider.sp
.include {ROOT}/cells/natrail_cout.sp
.ic v(xcore.stage)={{vdd}}
.control
set num_threads=1
save {saves}
op
print {saves}
.endc
.end
"""


def operating_point(corner, range_sel):
    process, supply, temp = CORNERS[corner]
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "budget.sp")
        with open(path, "w") as handle:
            handle.write(deck(process, supply, temp, range_sel, LOWER_TRIP[range_sel]))
        result = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=folder)
    values = {}
    for name in DEVICES:
        for field in ("gm", "id"):
            match = re.search(rf"(?m)^{re.escape(probe(name))}\[{field}\]\s*=\s*(\S+)", result.stdout)
            if not match:
                raise SystemExit(f"{corner} range {range_sel}: no {field} for {name}\n{result.stdout[-2000:]}")
            values[name, field] = abs(float(match[1]))
    return values


def terms(values, range_sel):
    trip = LOWER_TRIP[range_sel] / RATIO

    def sigma(name, count=1):
        return sigma_vt(*DEVICES[name], count)

    def gm(name):
        return values[name, "gm"]

    def gm_id(name):
        return gm(name) / values[name, "id"]

    replica = gm("replicahigh") + gm("replicalow")
    offset_pair = math.sqrt(2) * sigma("pairx")
    offset_loads = math.sqrt(2) * sigma("loadx") * gm("loadx") / gm("pairx")
    sink = values["sinkx", "id"] * sigma("sinkx") * math.hypot(gm_id("sinkx"), gm_id("sinkz1") / math.sqrt(Z_UNITS))
    bias = sigma("biasx") * math.hypot(gm("biasx"), gm("biasz1") / math.sqrt(Z_UNITS))
    decision = gm_id("diodereference") * math.hypot(sigma("diodereference"), sigma("diodereference", 2))
    string = sigma_vt("nfet_01v8", STRING_UNIT[0], 4 * STRING_UNIT[1], 4)
    return {
        "replica native": gm("replicahigh") * sigma("replicahigh") / trip,
        "replica pfet_01v8_lvt": gm("replicalow") * sigma("replicalow") / trip,
        "conveyor pair": replica * offset_pair / trip,
        "conveyor loads": replica * offset_loads / trip,
        "x and z sinks": sink / trip,
        "standing bias and subtracting sources": bias / trip,
        "decision pair beta ratio": decision,
        "reference legs": math.sqrt(2) * string * gm_id("bias.xdiode1_4") / 2,
    }


def main():
    rows = {}
    for corner in CORNERS:
        for range_sel in LOWER_TRIP:
            rows[corner, range_sel] = terms(operating_point(corner, range_sel), range_sel)
    columns = list(rows)
    totals = {key: math.sqrt(sum(value ** 2 for value in rows[key].values())) for key in columns}
    print("Sigma of the lower trip as a share of its window edge, in %.\n")
    print(".. list-table::\n   :header-rows: 1\n")
    print("   * - term\n" + "".join(f"     - {corner} range {range_sel}\n" for corner, range_sel in columns), end="")
    for term in list(rows[columns[0]]) + ["total"]:
        values = [totals[key] if term == "total" else rows[key][term] for key in columns]
        print(f"   * - {term}\n" + "".join(f"     - {100 * value:.1f}\n" for value in values), end="")


if __name__ == "__main__":
    main()
