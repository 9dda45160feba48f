#!/usr/bin/env python3
"""natrail_core's layout from the kit's own layers and rules, with its bus and strap figures."""
import argparse
import math
import os
import re
import sys

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A")
GDS = os.path.join(ROOT, "build", "gds", "natrail_core.gds")

# name: model, W um, L um, m, fingers a unit, drain, gate, source
DEVICES = {
    "xhigh": ("nfet_03v3_nvt", 55, 0.9, 200, 1, "vin", "gn", "vout"),
    "xlow": ("pfet_01v8_lvt", 30, 0.5, 200, 1, "vss", "gp", "vout"),
    "xreplicahigh": ("nfet_03v3_nvt", 55, 0.9, 1, 1, "vin", "gn", "x"),
    "xreplicalow": ("pfet_01v8_lvt", 30, 0.5, 1, 1, "vss", "gp", "x"),
    "xbiasx": ("pfet_01v8", 16, 8, 1, 2, "x", "pbias", "vin"),
    "xbiasz1": ("pfet_01v8", 16, 8, 1, 2, "sense", "pbias", "vin"),
    "xbiasz2": ("pfet_01v8", 16, 8, 1, 2, "sense", "pbias", "vin"),
    "xtail": ("nfet_01v8", 3, 2, 1, 1, "tail", "nbias", "vss"),
    "xpairx": ("nfet_01v8", 40, 4, 1, 2, "foldx", "x", "tail"),
    "xpairy": ("nfet_01v8", 40, 4, 1, 2, "foldy", "vout", "tail"),
    "xpaircascodex": ("nfet_01v8_lvt", 8, 0.5, 1, 1, "amplified", "vout", "foldx"),
    "xpaircascodey": ("nfet_01v8_lvt", 8, 0.5, 1, 1, "error", "vout", "foldy"),
    "xloadx": ("pfet_01v8_lvt", 24, 12, 1, 2, "amplified", "amplified", "vin"),
    "xloady": ("pfet_01v8_lvt", 24, 12, 1, 2, "error", "amplified", "vin"),
    "xfollow": ("nfet_01v8_lvt", 16, 0.5, 1, 2, "vin", "error", "drive"),
    "xfollowbias": ("nfet_01v8", 3, 2, 4, 1, "drive", "nbias", "vss"),
    "xsinkx": ("nfet_01v8", 16, 4, 1, 2, "cascodex", "drive", "vss"),
    "xcascodex": ("nfet_01v8_lvt", 8, 0.5, 1, 1, "x", "vout", "cascodex"),
    "xsinkz1": ("nfet_01v8", 16, 4, 1, 2, "cascodez", "drive", "vss"),
    "xsinkz2": ("nfet_01v8", 16, 4, 1, 2, "cascodez", "drive", "vss"),
    "xcascodez": ("nfet_01v8_lvt", 16, 0.5, 1, 2, "sense", "vout", "cascodez"),
    "xdiodereference": ("pfet_01v8", 16, 0.5, 1, 4, "icmp", "icmp", "vin"),
    "xdiodesense": ("pfet_01v8", 16, 0.5, 1, 4, "sense", "sense", "vin"),
    "xcrossreference": ("pfet_01v8", 16, 0.5, 2, 4, "icmp", "sense", "vin"),
    "xcrosssense": ("pfet_01v8", 16, 0.5, 2, 4, "sense", "icmp", "vin"),
    "xclampsense": ("nfet_01v8_lvt", 4, 0.5, 1, 2, "sense", "sense", "icmp"),
    "xclampreference": ("nfet_01v8_lvt", 4, 0.5, 1, 2, "icmp", "icmp", "sense"),
    "xcopysense": ("pfet_01v8_lvt", 2, 2, 1, 1, "fold", "sense", "vin"),
    "xcopyreference": ("pfet_01v8_lvt", 2, 2, 1, 1, "stage", "icmp", "vin"),
    "xloadfold": ("nfet_01v8", 1, 1, 1, 1, "fold", "fold", "vss"),
    "xloadstage": ("nfet_01v8", 1, 1, 1, 1, "stage", "fold", "vss"),
    "xforwardshort": ("nfet_01v8", 2, 0.15, 1, 1, "forward1", "range_b", "forward3"),
    "xrangep": ("pfet_01v8", 0.84, 0.15, 1, 1, "range_b", "range", "vin"),
    "xrangen": ("nfet_01v8", 0.42, 0.15, 1, 1, "range_b", "range", "vss"),
    "xinvertp": ("pfet_01v8", 2, 0.15, 1, 1, "cmp", "stage", "vin"),
    "xinvertn": ("nfet_01v8", 1, 0.15, 1, 1, "cmp", "stage", "vss"),
    "xactivep": ("pfet_01v8", 0.84, 0.15, 1, 1, "active_b", "active", "vin"),
    "xactiven": ("nfet_01v8", 0.42, 0.15, 1, 1, "active_b", "active", "vss"),
    "xclamperror": ("nfet_01v8", 0.42, 0.5, 1, 1, "error", "active_b", "vss"),
    "xclampdrive": ("nfet_01v8", 0.42, 0.15, 1, 1, "drive", "active_b", "vss"),
    "xclampstage": ("pfet_01v8", 0.84, 0.5, 1, 1, "stage", "active", "vin"),
}
# name: L um, first terminal, second terminal (res_high_po, w = 0.35 um, body on vss)
RESISTORS = {
    "xforward0": (64.9, "pmos_on", "forward0"),
    "xforward1": (64.9, "forward0", "forward1"),
    "xforward2": (90.5, "forward1", "forward2"),
    "xforward3": (90.5, "forward2", "forward3"),
}
# name: W um, L um, top plate, bottom plate (cap_mim_m3_1)
CAPACITORS = {
    "xcompensate": (9, 9, "error", "vss"),
    "xforwardblock": (57, 57, "cascodez", "forward3"),
}
# rows of the conveyor and the comparator, from the array up; "mirror" rows are symmetric about their centre
ROWS = [
    ("mirror", ["xpairx", "xpairy"]),
    ("mirror", ["xsinkz1", "xsinkx", "xsinkz2"]),
    ("mirror", ["xfollowbias", "xtail"]),
    ("plain", ["xpaircascodex", "xcascodex", "xcascodez", "xfollow", "xpaircascodey"]),
    ("mirror", ["xclampsense", "xclampreference"]),
    ("plain", ["xloadfold", "xloadstage", "xforwardshort", "xrangen", "xinvertn", "xactiven", "xclamperror", "xclampdrive"]),
    ("mirror", ["xbiasz1", "xbiasx", "xbiasz2"]),
    ("mirror", ["xloadx", "xloady"]),
    ("mirror", ["xdiodereference", "xdiodesense", "xcrossreference", "xcrosssense"]),
    ("plain", ["xcopysense", "xcopyreference"]),
    ("plain", ["xrangep", "xinvertp", "xactivep", "xclampstage"]),
]
PORTS = ["vin", "vss", "gn", "gp", "vout", "pbias", "nbias", "icmp", "cmp", "pmos_on", "range", "active"]
RESISTOR_W = 0.35
# Magic reports a res_high_po's l as its body plus 0.16 um, the marker's reach into both heads.
RESISTOR_END = 0.16
PEAK_CURRENT = 20e-3
HOT = 105.0
TRIP_CURRENT = 0.25e-3
QUIESCENT = {"native": 0.7e-3, "pfet": 0.5e-3}
SENSE_CONDUCTANCE = 130e-6
TRIP_SIGNAL = 1.25e-6
# The tech LEF gives current density at 90 C only. Black's equation with Ea = 0.9 eV and n = 2
# carries it to 105 C.
EM_ACTIVATION_EV = 0.9
EM_EXPONENT = 2


def schematic_errors():
    """Differences between the tables above and cells/natrail_core.sp."""
    text = open(os.path.join(ROOT, "cells", "natrail_core.sp")).read().replace("\n+", " ")
    found, errors = {}, []
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].startswith("x") or "sky130_fd_pr__" not in line:
            continue
        model = next(w for w in words if w.startswith("sky130_fd_pr__"))[len("sky130_fd_pr__"):]
        values = dict(w.split("=") for w in words if "=" in w)
        found[words[0]] = (model, words[1:words.index("sky130_fd_pr__" + model)], values)
    for name, (model, nets, values) in found.items():
        w, l, m = float(values.get("w", 0)), float(values.get("l", 0)), int(values.get("m", 1))
        if name in DEVICES:
            row = DEVICES[name]
            drawn = (row[0], row[1], row[2], row[3], list(row[5:8]))
            wanted = (model, w, l, m, nets[:3])
        elif name in RESISTORS:
            drawn, wanted = (RESISTORS[name][0], list(RESISTORS[name][1:])), (l, nets[:2])
        elif name in CAPACITORS:
            drawn, wanted = CAPACITORS[name], (w, l, nets[0], nets[1])
        else:
            errors.append(f"{name} is in the schematic but not in the tables")
            continue
        if drawn != wanted:
            errors.append(f"{name}: drawn {drawn}, schematic {wanted}")
    for name in {*DEVICES, *RESISTORS, *CAPACITORS} - set(found):
        errors.append(f"{name} is in the tables but not in the schematic")
    return errors


def read(path):
    with open(os.path.join(KIT, path)) as file:
        return file.read()


MAGIC = read("libs.tech/magic/sky130A.tech")
KLAYOUT = read("libs.tech/klayout/drc/sky130A_mr.drc")
TECHLEF = read("libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef")


def section(text, name):
    return re.search(rf"^{name}\n(.*?)^end\b", text, re.M | re.S)[1]


def gds_layers():
    """Magic's GDS numbers for each CIF layer of its gdsii output style."""
    output = section(MAGIC, "cifoutput").split("style drc")[0]
    layers = {}
    for name, body in re.findall(r"^\s*layer\s+(\w+)\b(.*?)(?=^\s*(?:layer|templayer|render|style)\b|\Z)", output, re.M | re.S):
        number = re.search(r"calma\s+(\d+)\s+(\d+)", body)
        if number:
            layers.setdefault(name, (int(number[1]), int(number[2])))
    return layers


def cif_grows(name):
    """The grow distances (um) of a layer or templayer in Magic's gdsii output style."""
    output = section(MAGIC, "cifoutput").split("style drc")[0]
    body = re.search(rf"^\s*(?:layer|templayer)\s+{name}\b(.*?)(?=^\s*(?:layer|templayer|render)\b)", output, re.M | re.S)[1]
    return [int(value) / 1000 for value in re.findall(r"^\s*grow\s+(\d+)", body, re.M)]


def klayout_rule(name):
    return float(re.search(rf'"{re.escape(name)}\s*:[^"]*:\s*([\d.]+)um', KLAYOUT)[1])


def magic_rule(name, words=""):
    """A rule of Magic's drc section (um), found by its name and words of its message."""
    drc = section(MAGIC, "drc").replace("\\\n", " ")
    for line in drc.splitlines():
        message = re.search(r'"([^"]*)"', line)
        if message and f"({name})" in message[1] and words in message[1]:
            numbers = re.findall(r"\s(\d+)(?=\s)", line[:message.start()])
            return int(numbers[-1]) / 1000
    raise KeyError(name)


def sheet_ohms(layer):
    return int(re.search(rf"resist \(all{layer}\)/\w+\s+(\d+)", MAGIC)[1]) / 1000


def density_ma_per_um(layer):
    block = re.search(rf"^LAYER {layer}\n(.*?)^END {layer}", TECHLEF, re.M | re.S)[1]
    return float(re.search(r"DCCURRENTDENSITY AVERAGE ([\d.]+)", block)[1])


LAYER = gds_layers()
RULE = {
    "diff_space": klayout_rule("difftap.3"),
    "mv_diff_space": magic_rule("diff/tap.15a"),
    "mv_diff_tap": magic_rule("diff/tap.15b"),
    "poly_space": klayout_rule("poly.2"),
    "poly_end": magic_rule("poly.8", "transistor"),
    "contact": klayout_rule("licon.3"),
    "contact_space": klayout_rule("licon.2"),
    "contact_gate": magic_rule("licon.11", "Diffusion contact to gate"),
    "contact_diff": magic_rule("licon.5c", "N-diffusion"),
    "tap_contact": magic_rule("licon.7", "N-tap"),
    "poly_contact": magic_rule("licon.8", "poly overlap of poly contact <"),
    "poly_contact_end": magic_rule("licon.8a"),
    "poly_contact_pdiff": magic_rule("licon.9 + psdm.5a"),
    "li_end": klayout_rule("li.5"),
    "mcon": klayout_rule("ct.1_a"),
    "mcon_space": klayout_rule("ct.2"),
    "m1_mcon": klayout_rule("m1.5"),
    "via": klayout_rule("via.1a_a"),
    "via2": klayout_rule("via2.1a_a"),
    "m2_via2": klayout_rule("via2.5"),
    "via3": klayout_rule("via3.1_a"),
    "m3_wide_space": klayout_rule("m3.3cd"),
    "mv_nwell": magic_rule("hvi.5 + nsd/psd.5"),
    "capm_m3": klayout_rule("capm.3"),
    "capm_via3": klayout_rule("capm.4"),
    "capm_other_m3": magic_rule("capm.11"),
    "resistor_head": magic_rule("licon.1c + li.5"),
    "lvtn": cif_grows("LVTN")[0],
    "lvid": cif_grows("LVID")[0],
    "hvntm": cif_grows("HVNTM")[0],
    "npc": cif_grows("NPC")[0],
}
SD = 0.45
TAP = RULE["contact"] + 2 * RULE["tap_contact"]
GRID = 0.005
assert SD >= RULE["contact"] + 2 * RULE["contact_gate"], "contacts too near the gates"
assert 0.15 + SD - (RULE["contact"] + 2 * RULE["poly_contact"]) >= RULE["poly_space"], "gate pads too near each other"

library = gdstk.Library("natrail", unit=1e-6, precision=5e-9)
top = library.new_cell("natrail_core")


def snap(value):
    return round(value / GRID) * GRID


def box(layer, x0, y0, x1, y1):
    number, kind = LAYER[layer]
    top.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))), layer=number, datatype=kind))


def centred(layer, x, y, width, height):
    box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def cuts(layer, size, space, x0, y0, x1, y1):
    """Centred columns and rows of square cuts inside a box."""
    across = max(1, int((x1 - x0 - size) / (size + space) + 1e-9) + 1)
    up = max(1, int((y1 - y0 - size) / (size + space) + 1e-9) + 1)
    left = (x0 + x1) / 2 - (across - 1) * (size + space) / 2
    bottom = (y0 + y1) / 2 - (up - 1) * (size + space) / 2
    for i in range(across):
        for j in range(up):
            centred(layer, snap(left + i * (size + space)), snap(bottom + j * (size + space)), size, size)


def label(metal, text, x, y):
    number, kind = LAYER[f"MET{metal[-1]}PIN"]
    centred(f"MET{metal[-1]}PIN", x, y, 0.4, 0.4)
    top.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=kind))


def via1(x, y):
    centred("VIA1", x, y, RULE["via"], RULE["via"])


def via2(x, y):
    centred("VIA2", x, y, RULE["via2"], RULE["via2"])


def via3(x, y):
    centred("VIA3", x, y, RULE["via3"], RULE["via3"])


def stack(x, y, up_to=3):
    """Vias from metal 1 at a stripe up to metal up_to, with their metal 2 and 3 landings."""
    landing = RULE["via2"] + 2 * RULE["m2_via2"]
    via1(x, y)
    centred("MET2", x, y, landing, landing)
    via2(x, y)
    if up_to >= 3:
        side = landing + 0.03 if up_to == 3 else 0.5
        centred("MET3", x, y, side, side)
    if up_to >= 4:
        via3(x, y)
        centred("MET4", x, y, landing, landing)


def strap(layer, x0, x1, y, width, reach=0.2):
    """A straight horizontal strap of a given width, reaching past both ends."""
    box(layer, min(x0, x1) - reach, y - width / 2, max(x0, x1) + reach, y + width / 2)


# mos fingers
KINDS = {
    "nfet_03v3_nvt": {"implant": "NSDM", "tap": "PSDM", "markers": ["LVTN", "LVID", "HVNTM"], "thick": True},
    "nfet_01v8": {"implant": "NSDM", "tap": "PSDM", "markers": [], "thick": False},
    "nfet_01v8_lvt": {"implant": "NSDM", "tap": "PSDM", "markers": ["LVTN"], "thick": False},
    "pfet_01v8": {"implant": "PSDM", "tap": "NSDM", "markers": [], "thick": False},
    "pfet_01v8_lvt": {"implant": "PSDM", "tap": "NSDM", "markers": ["LVTN"], "thick": False},
}
MARKER_GROW = {"LVTN": RULE["lvtn"], "LVID": RULE["lvid"], "HVNTM": RULE["hvntm"]}


def diffusion_stripe(x, y0, y1):
    """Contacts, local interconnect, metal 1 on one source or drain: the metal 1 span."""
    size = RULE["contact"]
    first, last = y0 + RULE["contact_diff"], y1 - RULE["contact_diff"]
    count = max(1, int((last - first - size) / (size + RULE["contact_space"]) + 1e-9) + 1)
    pitch = (last - first - size) / (count - 1) if count > 1 else 0
    for k in range(count):
        centred("CONT", x, snap(first + size / 2 + k * pitch), size, size)
    li0, li1 = first - RULE["li_end"] - 0.02, last + RULE["li_end"] + 0.02
    box("LI", x - size / 2, li0, x + size / 2, li1)
    count = int((li1 - li0 - size) / (size + RULE["mcon_space"]) + 1e-9) + 1
    bottom = snap((li0 + li1) / 2 - (count - 1) * (size + RULE["mcon_space"]) / 2)
    for k in range(count):
        centred("MCON", x, bottom + k * (size + RULE["mcon_space"]), size, size)
    m0 = bottom - size / 2 - RULE["m1_mcon"]
    m1 = bottom + (count - 1) * (size + RULE["mcon_space"]) + size / 2 + RULE["m1_mcon"]
    box("MET1", x - 0.13, m0, x + 0.13, m1)
    return m0, m1


def gate_pad(x, length, edge, side):
    """Poly pad, contact and metal 1 landing beyond a gate's end; returns the landing's centre."""
    size = RULE["contact"]
    width = max(length, size + 2 * RULE["poly_contact"])
    height = size + 2 * RULE["poly_contact_end"]
    near = edge + side * RULE["poly_contact_pdiff"]
    far = near + side * height
    box("POLY", x - width / 2, near, x + width / 2, far)
    centre = (near + far) / 2
    centred("CONT", x, centre, size, size)
    centred("NPC", x, centre, size + 2 * RULE["npc"], size + 2 * RULE["npc"])
    centred("LI", x, centre, size, height + 0.02)
    centred("MCON", x, centre, size, size)
    centred("MET1", x, centre, 0.26, size + 2 * RULE["m1_mcon"])
    return centre


def fingers(x0, y0, width, lengths, diffs, gates, side=1):
    """One diffusion of fingers with shared sources and drains; returns stripes and gates with their x and nets."""
    cursor, stripes, pads = x0, [], []
    for i, net in enumerate(diffs):
        stripes.append((cursor + SD / 2, net))
        cursor += SD
        if i < len(gates):
            pads.append((cursor + lengths[i] / 2, gates[i], lengths[i]))
            cursor += lengths[i]
    y1 = y0 + width
    box("DIFF", x0, y0, cursor, y1)
    edge = y1 if side > 0 else y0
    for x, net, length in pads:
        end = y0 - RULE["poly_end"] if side > 0 else y1 + RULE["poly_end"]
        box("POLY", x - length / 2, end, x + length / 2, edge + side * RULE["poly_contact_pdiff"])
    spans = [diffusion_stripe(x, y0, y1) for x, _ in stripes]
    centres = [gate_pad(x, length, edge, side) for x, _, length in pads]
    return {"x0": x0, "x1": cursor, "y0": y0, "y1": y1,
            "stripes": [(x, net, span) for (x, net), span in zip(stripes, spans)],
            "gates": [(x, net, centre) for (x, net, _), centre in zip(pads, centres)]}


def tap_column(x, y0, y1):
    """A contacted tap stripe, vertical; its metal 1 runs its length."""
    box("TAP", x - TAP / 2, y0, x + TAP / 2, y1)
    size = RULE["contact"]
    cuts("CONT", size, RULE["contact_space"] + 0.03, x - size / 2, y0 + RULE["tap_contact"], x + size / 2, y1 - RULE["tap_contact"])
    box("LI", x - size / 2, y0 + 0.04, x + size / 2, y1 - 0.04)
    cuts("MCON", RULE["mcon"], RULE["mcon_space"], x - size / 2, y0 + 0.14, x + size / 2, y1 - 0.14)
    box("MET1", x - 0.13, y0 + 0.04, x + 0.13, y1 - 0.04)


def tap_row(x0, x1, y, gaps=()):
    """A contacted tap stripe, horizontal, centred on y; its metal 1 is broken at the given x."""
    box("TAP", x0, y - TAP / 2, x1, y + TAP / 2)
    size = RULE["contact"]
    cuts("CONT", size, RULE["contact_space"] + 0.03, x0 + RULE["tap_contact"], y - size / 2, x1 - RULE["tap_contact"], y + size / 2)
    box("LI", x0 + 0.04, y - size / 2, x1 - 0.04, y + size / 2)
    edges = [x0 + 0.04] + [value for gap in gaps for value in (gap - 0.45, gap + 0.45)] + [x1 - 0.04]
    for left, right in zip(edges[::2], edges[1::2]):
        cuts("MCON", RULE["mcon"], RULE["mcon_space"] + 0.3, left + 0.1, y - size / 2, right - 0.1, y + size / 2)
        box("MET1", left, y - 0.13, right, y + 0.13)


def markers(model, x0, y0, x1, y1):
    for layer in KINDS[model]["markers"]:
        grow = MARKER_GROW[layer]
        box(layer, x0 - grow, y0 - grow, x1 + grow, y1 + grow)


# output array
def array_plan(units, pitch, limit):
    """Fingers a segment, outer to inner on one side: the inner segment holds the replica's half."""
    per_side = units // 2 + 1
    inner = max(1, int((limit / pitch - 1) / 2))
    outer = per_side - inner
    count = math.ceil(outer / int(limit / pitch))
    sizes = [outer // count + (k < outer % count) for k in range(count)]
    return sizes, inner


def array_row(name, replica, y0, side, limit):
    """One side of the output: units in one row, tap columns between segments, the replica's x stripe at x = 0."""
    model, width, length, count, _, drain, gate, source = DEVICES[name]
    assert DEVICES[replica][:3] == DEVICES[name][:3], "the replica must be one unit"
    sense = DEVICES[replica][7]
    kind = KINDS[model]
    gap = RULE["mv_diff_tap"] + 0.13 if kind["thick"] else 0.5
    pitch = length + SD
    sizes, inner = array_plan(count, pitch, limit)
    # roles left to right: a dummy at each end, the replica at the centre, its x diffusion broken off its neighbour
    left = [(["dummy"] if k == 0 else []) + ["unit"] * (size - (k == 0)) for k, size in enumerate(sizes)]
    right = [list(reversed(roles)) for roles in reversed(left)]
    layout = left + [["unit"] * inner + ["replica"], "break", ["unit"] * inner] + right
    # diffusion nets, alternating
    segments = []
    for units in layout:
        if units == "break":
            segments.append("break")
            continue
        if units[-1] == "replica":
            nets = [drain, sense]
            for _ in units[:-1]:
                nets.insert(0, source if nets[0] == drain else drain)
        else:
            nets = [source] * (2 if units[0] == "dummy" else 1)
            for _ in units[1:] if units[0] == "dummy" else units:
                nets.append(drain if nets[-1] == source else source)
            if units[-1] == "dummy":
                nets[-1] = nets[-2]
        segments.append((units, nets))
    # x positions: the replica's x stripe sits at 0
    space = RULE["mv_diff_space"] if kind["thick"] else RULE["diff_space"]
    step = gap + TAP + gap
    cursor = 0.0
    for part in segments:
        if part == "break":
            break
        cursor += len(part[0]) * pitch + SD + step
    cursor = -(cursor - step - SD / 2)
    taps, placed, y1 = [cursor - gap - TAP / 2], [], y0 + width
    for part in segments:
        if part == "break":
            cursor += space
            continue
        units, nets = part
        gates = ["dummy" if role == "dummy" else gate for role in units]
        shape = fingers(cursor, y0, width, [length] * len(units), nets, gates, side)
        shape["roles"] = units
        placed.append(shape)
        cursor = shape["x1"]
        if units[-1] != "replica":
            taps.append(cursor + gap + TAP / 2)
            cursor += step
    rows = placed
    for shape in placed:
        box(kind["implant"], shape["x0"] - gap / 2, y0 - gap / 2, shape["x1"] + gap / 2, y1 + gap / 2)
        markers(model, shape["x0"], y0, shape["x1"], y1)
    # dummies: gate to its own diffusion
    for shape in rows:
        for k, role in enumerate(shape["roles"]):
            if role != "dummy":
                continue
            x, _, centre = shape["gates"][k]
            outer = shape["stripes"][k if k == 0 else k + 1]
            box("MET1", min(x, outer[0]) - 0.13, centre - 0.13, max(x, outer[0]) + 0.13, centre + 0.13)
            end = outer[2][1] if side > 0 else outer[2][0]
            box("MET1", outer[0] - 0.13, min(centre, end), outer[0] + 0.13, max(centre, end))
    return {"rows": rows, "taps": taps, "y0": y0, "y1": y1, "x0": rows[0]["x0"], "x1": rows[-1]["x1"], "gap": gap}


def plate_stacks(row, nets, y0, y1, step=1.0):
    """Via stacks from the stripes of the given nets up to the plates between y0 and y1."""
    for shape in row["rows"]:
        for x, net, _ in shape["stripes"]:
            if net in nets:
                y = y0
                while y <= y1 + 1e-9:
                    stack(x, y)
                    y += step


def plate(x0, y0, x1, y1, slit=None, step=1.5):
    """A bus plate in metal 3 and 4, stitched; a slit in metal 3 lets a sense line through."""
    parts = [(x0, x1)] if slit is None else [(x0, slit[0]), (slit[1], x1)]
    for a, b in parts:
        box("MET3", a, y0, b, y1)
        y = y0 + 0.6
        while y < y1 - 0.5:
            x = a + 0.6
            while x < b - 0.5:
                via3(x + step / 2, y + step / 2)
                x += step
            y += step
    box("MET4", x0, y0, x1, y1)


def gate_bar(row, net, y):
    """A metal 2 bar at y, joined to every gate of the net in the row."""
    for shape in row["rows"]:
        for x, gate, centre in shape["gates"]:
            if gate == net:
                box("MET1", x - 0.13, min(centre - 0.2, y - 0.16), x + 0.13, max(centre + 0.2, y + 0.16))
                via1(x, y)
    box("MET2", row["x0"], y - 0.4, row["x1"], y + 0.4)


def draw_array():
    native = array_row("xhigh", "xreplicahigh", 0.0, 1, 27.0)
    top_edge = native["y1"]
    # gn bar and the native's tap stripe
    gn_y = top_edge + 1.2
    gate_bar(native, "gn", gn_y)
    tap_y = top_edge + 2.4
    tap_row(native["taps"][0] - TAP / 2, native["taps"][-1] + TAP / 2, tap_y, gaps=[0.0])
    for x in native["taps"]:
        tap_column(x, native["y0"], tap_y - 0.6)
        box("TAP", x - TAP / 2, tap_y - 0.7, x + TAP / 2, tap_y)
        box("LI", x - RULE["contact"] / 2, tap_y - 0.7, x + RULE["contact"] / 2, tap_y)
        box("PSDM", x - TAP / 2 - native["gap"] / 2, native["y0"] - native["gap"] / 2, x + TAP / 2 + native["gap"] / 2, tap_y)
    box("PSDM", native["taps"][0] - TAP / 2 - native["gap"] / 2, tap_y - TAP / 2 - 0.25, native["taps"][-1] + TAP / 2 + native["gap"] / 2, tap_y + TAP / 2 + 0.25)
    hvi = (native["taps"][0] - 1.0, native["y0"] - 0.6, native["taps"][-1] + 1.0, tap_y + 1.0)
    box("HVI", *hvi)

    # pfet row below, in its own n-well on vout
    pfet_top = hvi[1] - RULE["mv_nwell"] - 0.9
    pfet = array_row("xlow", "xreplicalow", pfet_top - DEVICES["xlow"][1], -1, 27.0)
    gp_y = pfet["y0"] - 1.2
    gate_bar(pfet, "gp", gp_y)
    for x in pfet["taps"]:
        tap_column(x, pfet["y0"], pfet["y1"])
        box("NSDM", x - TAP / 2 - 0.25, pfet["y0"] - 0.25, x + TAP / 2 + 0.25, pfet["y1"] + 0.25)
    well = (pfet["taps"][0] - 1.0, pfet["y0"] - 2.0, pfet["taps"][-1] + 1.0, pfet["y1"] + 0.7)
    box("NWELL", *well)
    ptap_y = well[1] - 0.8
    tap_row(pfet["taps"][0], pfet["taps"][-1], ptap_y)
    box("PSDM", pfet["taps"][0] - 0.25, ptap_y - TAP / 2 - 0.25, pfet["taps"][-1] + 0.25, ptap_y + TAP / 2 + 0.25)

    # plates: vin over the native's upper half, vout from there to the pfet's upper half, vss below
    middle = (native["y0"] + native["y1"]) / 2
    pfet_middle = (pfet["y0"] + pfet["y1"]) / 2
    x0, x1 = native["taps"][0] - 0.5, native["taps"][-1] + 0.5
    space = RULE["m3_wide_space"] + 0.2
    slit = 0.2 + RULE["m3_wide_space"] + 0.05
    plate(x0, middle + space / 2, x1, native["y1"], slit=(-slit, slit))
    plate(x0, pfet_middle + space / 2, x1, middle - space / 2)
    plate(x0, ptap_y - 1.0, x1, pfet_middle - space / 2)
    # vss: a strap beside the array joins the native's taps to the vss plate
    side = x1 + 1.2
    box("MET3", side, ptap_y - 1.0, side + 2.0, tap_y + 0.5)
    box("MET4", side, ptap_y - 1.0, side + 2.0, tap_y + 0.5)
    box("MET3", x1, ptap_y - 1.0, side, pfet_middle - space / 2)
    box("MET4", x1, ptap_y - 1.0, side, pfet_middle - space / 2)
    box("MET1", native["taps"][-1], tap_y - 0.13, side + 1.8, tap_y + 0.13)
    for k in range(4):
        stack(side + 0.4 + 0.4 * k, tap_y)
    box("MET2", side + 0.1, tap_y - 0.185, side + 1.9, tap_y + 0.185)
    y = ptap_y
    while y < tap_y - 1.0:
        via3(side + 1.0, y)
        y += 1.0
    plate_stacks(native, {"vin"}, middle + space / 2 + 0.6, native["y1"] - 0.6)
    plate_stacks(native, {"vout"}, native["y0"] + 0.6, middle - space / 2 - 0.6)
    plate_stacks(pfet, {"vout"}, pfet_middle + space / 2 + 0.6, pfet["y1"] - 0.6)
    plate_stacks(pfet, {"vss"}, pfet["y0"] + 0.6, pfet_middle - space / 2 - 0.6)
    for x in pfet["taps"]:
        y = pfet_middle + space / 2 + 0.6
        while y <= pfet["y1"] - 0.6:
            stack(x, y)
            y += 1.0
    x = pfet["taps"][0] + 1.0
    while x < pfet["taps"][-1] - 1.0:
        stack(x, ptap_y)
        x += 2.0

    # x: the two replica stripes joined, strapped in metal 2 below the gn bar
    box("MET1", -0.13, pfet["y1"] - 0.5, 0.13, native["y0"] + 0.5)
    box("MET2", -0.2, pfet["y0"] + 0.3, 0.2, gn_y - 0.8)
    y = pfet["y0"] + 0.5
    while y < gn_y - 1.0:
        via1(0.0, y)
        y += 2.0
    # y: the Kelvin tap, a tongue of the vout plate at the array's centre
    box("MET3", -0.2, middle - space / 2 - 0.5, 0.2, tap_y + 2.0)
    label("met2", "gn", 2.0, gn_y)
    label("met2", "gp", 2.0, gp_y)
    # the ports at the centre line, so each half's current runs to them alike
    port = (native["y0"] + pfet["y1"]) / 2
    label("met4", "vin", 0.0, (middle + native["y1"]) / 2)
    label("met4", "vout", 0.0, port)
    label("met4", "vss", 0.0, (ptap_y + pfet_middle) / 2)
    return {"native": native, "pfet": pfet, "tap_y": tap_y, "middle": middle, "pfet_middle": pfet_middle,
            "plate_x": (x0, x1), "space": space, "ptap_y": ptap_y, "port": port}


# conveyor and comparator
def finger_order(style, names):
    """Fingers of a row as (device, W, L, drain, gate, source); a mirror row is symmetric about its centre."""
    groups = {}
    for name in names:
        model, width, length, count, split, drain, gate, source = DEVICES[name]
        finger = (name, width / split, length, drain, gate, source)
        groups.setdefault((width / split, length, drain, gate, source), []).extend([finger] * (count * split))
    if style == "plain":
        return [finger for group in groups.values() for finger in group]
    left, centre, rest = [], [], {}
    for key, group in groups.items():
        half = len(group) // 2
        left += group[:half]
        centre += group[half:len(group) - half]
        rest[key] = group[len(group) - half:]
    right = [rest[finger[1:]].pop() for finger in reversed(left)]
    return left + centre + right


def segments_of(order):
    """Orient each finger so that neighbours share a diffusion where they can; breaks where they cannot."""
    best = None
    for first in (0, 1):
        sides, breaks = [], 0
        for k, (_, width, _, drain, _, source) in enumerate(order):
            pair = [(drain, source), (source, drain)]
            if k == 0:
                choice = pair[first]
            else:
                previous = sides[-1][1]
                same_width = order[k - 1][1] == width
                choice = next((p for p in pair if p[0] == previous and same_width), None)
                if choice is None:
                    breaks += 1
                    ahead = order[k + 1] if k + 1 < len(order) else None
                    choice = next((p for p in pair if ahead and p[1] in (ahead[3], ahead[5])), pair[0])
            sides.append(choice)
        if best is None or breaks < best[0]:
            best = (breaks, sides)
    segments, current = [], None
    for finger, (left, right) in zip(order, best[1]):
        if current is None or current["diffs"][-1] != left or current["width"] != finger[1]:
            current = {"width": finger[1], "diffs": [left], "fingers": []}
            segments.append(current)
        current["fingers"].append(finger)
        current["diffs"].append(right)
    return segments


STRAP = 0.6
STRAP_WIDTH = 0.3


def device_row(style, names, x_right, y0, connect):
    """One row of fingers right-aligned at x_right, its tap below, its straps run right to the tracks."""
    model = DEVICES[names[0]][0]
    kind = KINDS[model]
    segments = segments_of(finger_order(style, names))
    space = RULE["diff_space"] + 0.08
    width = sum(sum(f[2] for f in s["fingers"]) + len(s["diffs"]) * SD for s in segments) + space * (len(segments) - 1)
    x0 = x_right - width
    diffusion_nets = list(dict.fromkeys(net for s in segments for net in s["diffs"]))
    gate_nets = list(dict.fromkeys(f[4] for s in segments for f in s["fingers"]))
    tap_y = y0 + TAP / 2
    low = {net: y0 + TAP + STRAP + k * STRAP for k, net in enumerate(diffusion_nets)}
    bottom = y0 + TAP + STRAP * (len(diffusion_nets) + 0.5)
    tallest = max(s["width"] for s in segments)
    high = {net: bottom + tallest + 1.1 + k * STRAP for k, net in enumerate(gate_nets)}
    cursor, shapes = x0, []
    for s in segments:
        shape = fingers(cursor, bottom, s["width"], [f[2] for f in s["fingers"]], s["diffs"], [f[4] for f in s["fingers"]])
        shapes.append(shape)
        cursor = shape["x1"] + space
    reach = {}
    for shape in shapes:
        for x, net, (m0, _) in shape["stripes"]:
            box("MET1", x - 0.13, low[net] - 0.16, x + 0.13, m0 + 0.01)
            via1(x, low[net])
            reach.setdefault(("low", net), []).append(x)
        for x, net, centre in shape["gates"]:
            box("MET1", x - 0.13, centre - 0.1, x + 0.13, high[net] + 0.16)
            via1(x, high[net])
            reach.setdefault(("high", net), []).append(x)
    for (level, net), xs in reach.items():
        y = (low if level == "low" else high)[net]
        connect(net, min(xs), y, "MET2")
    box(kind["implant"], x0 - 0.13, bottom - 0.13, x_right + 0.13, bottom + tallest + 0.13)
    markers(model, x0, bottom, x_right, bottom + tallest)
    tap_row(x0, x_right, tap_y)
    box(kind["tap"], x0 - 0.13, tap_y - TAP / 2 - 0.13, x_right + 0.13, tap_y + TAP / 2 + 0.13)
    connect("vin" if model.startswith("pfet") else "vss", x_right, tap_y, "MET1")
    return {"x0": x0, "y0": y0, "y1": max(high.values()) + STRAP + 0.2, "pfet": model.startswith("pfet")}


def resistor(x, y, length):
    """A straight res_high_po strip, body from y to y + length; returns its two heads' centres."""
    head = RULE["resistor_head"]
    half = RESISTOR_W / 2
    box("POLY", x - half, y - head, x + half, y + length + head)
    box("POLYRES", x - half, y - 0.08, x + half, y + length + 0.08)
    centres = []
    for near, sign in ((y, -1), (y + length, 1)):
        a, b = near + sign * 0.08, near + sign * (head - 0.08)
        box("CONT", x - 0.095, a, x + 0.095, b)
        box("LI", x - half, near, x + half, near + sign * head)
        cuts("MCON", RULE["mcon"], RULE["mcon_space"], x - 0.085, min(a, b), x + 0.085, max(a, b))
        box("MET1", x - half, near + sign * 0.02, x + half, near + sign * (head - 0.02))
        centres.append((x, (a + b) / 2))
    return centres


def mim(x, y, width, length):
    """A cap_mim_m3_1 with its bottom plate in metal 3 and its top plate in metal 4."""
    box("CAPM", x, y, x + width, y + length)
    margin = RULE["capm_m3"]
    box("MET3", x - margin, y - margin, x + width + margin, y + length + margin)
    inset = RULE["capm_via3"] + 0.1
    box("MET4", x + 0.1, y + 0.1, x + width - 0.1, y + length - 0.1)
    cuts("VIA3", RULE["via3"], 0.8, x + inset, y + inset, x + width - inset, y + length - inset)


def draw_block(array):
    """Rows left of a field of metal 3 tracks at the array's centre line; resistors and capacitors right of it."""
    local = {"forward0", "forward2"}
    nets = ["vout", "x", "vin", "vss"]
    for name in [n for _, names in ROWS for n in names]:
        nets += [net for net in DEVICES[name][5:] if net not in nets]
    for _, a, b in RESISTORS.values():
        nets += [net for net in (a, b) if net not in nets and net not in local]
    for *_, a, b in CAPACITORS.values():
        nets += [net for net in (a, b) if net not in nets]
    track, x = {}, 0.0
    for net in nets:
        width = 0.8 if net in ("vin", "vss") else 0.4
        x += (0.4 + width / 2) if track else 0.0
        track[net] = (x, width)
        x += width / 2
    reach = {net: [] for net in nets}

    def connect(net, x_from, y, layer):
        centre, _ = track[net]
        if layer == "MET1":
            strap("MET1", x_from, centre, y, 0.26)
            stack(centre, y)
        elif layer == "MET2":
            strap("MET2", x_from, centre, y, STRAP_WIDTH, 0.25)
            via2(centre, y)
        else:
            strap("MET4", x_from, centre, y, 0.4, 0.25)
            via3(centre, y)
        reach[net].append(y)

    base = array["tap_y"] + 3.0
    y, right, rows = base, -1.2, []
    for style, names in ROWS:
        pfet = DEVICES[names[0]][0].startswith("pfet")
        if pfet and rows and not rows[-1]["pfet"]:
            y += 1.5
        row = device_row(style, names, right, y, connect)
        rows.append(row)
        y = row["y1"]
    wells = [row for row in rows if row["pfet"]]
    box("NWELL", min(row["x0"] for row in wells) - 1.0, wells[0]["y0"] - 0.4, right + 0.6, wells[-1]["y1"])

    # resistors and capacitors right of the field
    field = max(centre + width / 2 for centre, width in track.values())
    column = field + 4.0
    bottom = base + 3.0
    heads = {}
    for k, (name, (length, a, b)) in enumerate(RESISTORS.items()):
        heads[name] = resistor(column + 1.5 * k, bottom, length - RESISTOR_END)
    strips = [column + 1.5 * k for k in range(len(RESISTORS))]
    tallest = max(length for length, _, _ in RESISTORS.values())
    head = RULE["resistor_head"]
    box("RPM", strips[0] - 0.7, bottom - head - 0.2, strips[-1] + 0.7, bottom + tallest + head + 0.2)
    box("PSDM", strips[0] - 0.3, bottom - head - 0.11, strips[-1] + 0.3, bottom + tallest + head + 0.11)
    box("NPC", strips[0] - 0.3, bottom - head - 0.1, strips[-1] + 0.3, bottom + tallest + head + 0.1)
    names = list(RESISTORS)
    ends = {}
    for name in names:
        length, a, b = RESISTORS[name]
        (xa, ya), (xb, yb) = heads[name]
        order = names.index(name)
        # the first terminal sits at the bottom of even strips and the top of odd ones
        low, high = (a, b) if order % 2 == 0 else (b, a)
        ends.setdefault(low, []).append((xa, ya))
        ends.setdefault(high, []).append((xb, yb))
    drop = 0
    for net, points in ends.items():
        if len(points) == 2:
            (x0, y0), (x1, y1) = points
            box("MET1", min(x0, x1), y0 - 0.2, max(x0, x1), y0 + 0.2)
        if net in local:
            continue
        x0, y0 = points[0]
        y0 = bottom - 0.5 - 0.7 * drop
        drop += 1
        stack(x0, y0, up_to=4)
        connect(net, x0, y0, "MET4")
    place = strips[-1] + 6.0
    assert place - 3.2 - (strips[-1] + 0.25) >= RULE["capm_other_m3"], "capacitor tabs too near the resistors' metal 3"
    big = max(CAPACITORS, key=lambda name: CAPACITORS[name][0])
    spots = {big: bottom}
    others = [name for name in CAPACITORS if name != big]
    level = bottom + CAPACITORS[big][1] + 4.0
    for name in others:
        spots[name] = level
        level += CAPACITORS[name][1] + 4.0
    for name, (width, length, upper, lower) in CAPACITORS.items():
        y0 = spots[name]
        mim(place, y0, width, length)
        tab = y0 + min(3.0, length / 2 - 1.0)
        box("MET3", place - 3.2, tab - 0.5, place, tab + 0.5)
        via3(place - 2.6, tab)
        box("MET4", place - 2.9, tab - 0.3, place - 2.3, tab + 0.3)
        connect(lower, place - 2.6, tab, "MET4")
        connect(upper, place + 0.2, y0 + length - 1.0, "MET4")

    # tracks, and their ties to the array
    hop = base - 0.8
    reach["x"].append(hop)
    reach["vout"].append(array["tap_y"] + 1.8)
    reach["vin"].append(array["native"]["y1"] - 0.6)
    reach["vss"].append(array["tap_y"])
    for net, ys in reach.items():
        centre, width = track[net]
        box("MET3", centre - width / 2, min(ys) - 0.3, centre + width / 2, max(ys) + 0.3)
    box("MET1", -0.13, array["native"]["y1"], 0.13, hop + 0.16)
    via1(0.0, hop)
    box("MET2", -0.2, hop - 0.185, track["x"][0] + 0.2, hop + 0.185)
    via2(track["x"][0], hop)
    stack(track["vss"][0], array["tap_y"])
    box("MET1", track["vss"][0] - 0.4, array["tap_y"] - 0.13, track["vss"][0] + 0.4, array["tap_y"] + 0.13)
    for net in PORTS:
        if net in track and net not in ("vin", "vss", "vout"):
            centre, _ = track[net]
            label("met3", net, centre, (min(reach[net]) + max(reach[net])) / 2)
    return {"track": track, "rows": rows, "hop": hop, "x_top": max(reach["x"])}


# figures
def sources(row, net):
    """x of each primary unit's source stripe."""
    found = []
    for shape in row["rows"]:
        for k, role in enumerate(shape["roles"]):
            if role == "unit":
                found += [x for x, name, _ in shape["stripes"][k:k + 2] if name == net][:1]
    return found


def plate_offsets(array, native_current, pfet_current, step=1.0):
    """Mean and largest offset of the units' sources from the y tap, with the rest of the current leaving at the vout port."""
    import numpy as np
    import scipy.sparse
    import scipy.sparse.linalg
    sheet = 1 / (2 / sheet_ohms("m3"))
    x0, x1 = array["plate_x"]
    y0 = array["pfet_middle"] + array["space"] / 2
    y1 = array["middle"] - array["space"] / 2
    nx, ny = int((x1 - x0) / step) + 1, int((y1 - y0) / step) + 1
    node = lambda x, y: int(round((y - y0) / step)) * nx + int(round((x - x0) / step))
    rows, cols, values = [], [], []
    for j in range(ny):
        for i in range(nx):
            here = j * nx + i
            for there in ([here + 1] if i + 1 < nx else []) + ([here + nx] if j + 1 < ny else []):
                for a, b, v in ((here, here, 1), (there, there, 1), (here, there, -1), (there, here, -1)):
                    rows.append(a), cols.append(b), values.append(v / sheet)
    matrix = scipy.sparse.csr_matrix((values, (rows, cols)), shape=(nx * ny, nx * ny)).tolil()
    inject = np.zeros(nx * ny)
    spans = {"native": (array["native"]["y0"] + 0.6, y1 - 0.6), "pfet": (y0 + 0.6, array["pfet"]["y1"] - 0.6)}
    taps = {}
    for side, current, net in (("native", native_current, "vout"), ("pfet", -pfet_current, "vout")):
        xs = sources(array[side], net)
        lo, hi = spans[side]
        ys = [y for y in np.arange(lo, hi + 1e-9, step) if y0 <= y <= y1]
        taps[side] = [[node(x, y) for y in ys] for x in xs]
        for points in taps[side]:
            for point in points:
                inject[point] += current / len(xs) / len(points)
    ground = node(0.0, max(y0, array["port"]))
    matrix[ground, :] = 0
    matrix[ground, ground] = 1
    inject[ground] = 0
    volts = scipy.sparse.linalg.spsolve(matrix.tocsr(), inject)
    tap = volts[node(0.0, y1)]
    found = {}
    for side, units in taps.items():
        offsets = [float(np.mean(volts[points]) - tap) for points in units]
        found[side] = (float(np.mean(offsets)), max(offsets, key=abs))
    return found


def x_line_ohms(array, block):
    """Metal from the native replica's middle to the conveyor's x input: a list of (length, width, sheet) pieces."""
    m1, m2, m3 = sheet_ohms("m1"), sheet_ohms("m2"), sheet_ohms("m3")
    native = array["native"]
    half = (native["y1"] - native["y0"]) / 2
    both = 1 / (1 / (m1 / 0.26) + 1 / (m2 / 0.4))
    ohms = half / 2 * both
    ohms += (block["hop"] - native["y1"]) * m1 / 0.26
    ohms += block["track"]["x"][0] * m2 / 0.37
    ohms += (block["x_top"] - block["hop"]) * m3 / 0.4
    return ohms


def derating():
    boltzmann = 8.617e-5
    hot, rated = HOT + 273.15, 90 + 273.15
    return math.exp(EM_ACTIVATION_EV / (EM_EXPONENT * boltzmann) * (1 / hot - 1 / rated))


def report(array, block):
    per_mv = SENSE_CONDUCTANCE * 1e-3 / TRIP_SIGNAL
    print(f"trip sensitivity: {100 * per_mv:.1f}% of the lower trip of range 1 for each mV between y and x")
    cases = [("linear", TRIP_CURRENT, 0.0), ("quiescent", QUIESCENT["native"], QUIESCENT["pfet"])]
    for case, native, pfet in cases:
        found = plate_offsets(array, native, pfet)
        for side, (mean, worst) in found.items():
            current = native if side == "native" else pfet
            if current == 0:
                continue
            print(f"vout bus, {case} current, {side} units: mean offset from the y tap {1e6 * mean:+.2f} uV "
                  f"({1e3 * mean / current:.2f} mohm at {1e3 * current:.2f} mA), largest {1e6 * worst:+.2f} uV")
        largest = max(abs(mean) for mean, _ in found.values())
        print(f"trip error from the {case} current: under {100 * per_mv * largest * 1e3:.2f}% of the lower trip of range 1")
    ohms = x_line_ohms(array, block)
    replica = TRIP_SIGNAL
    print(f"x line, native replica to the conveyor: {ohms:.1f} ohm, {1e6 * ohms * replica:.2f} uV "
          f"({100 * per_mv * ohms * replica * 1e3:.2f}% of the trip) at {1e6 * replica:.2f} uA")
    factor = derating()
    print(f"current density at {HOT:.0f} C: the tech LEF's 90 C figures times {factor:.3f}")
    straps = [
        ("vin plate", "met3", "met4", array["native"]["y1"] - array["middle"] - array["space"] / 2),
        ("vout plate", "met3", "met4", array["middle"] - array["pfet_middle"] - array["space"]),
        ("vss plate", "met3", "met4", array["pfet_middle"] - array["ptap_y"] + 1.0 - array["space"] / 2),
        ("unit source or drain stripe", "met1", None, 0.26),
    ]
    print(f"{'strap':30s} {'layers':12s} {'width um':>9s} {'limit mA':>9s} {'peak mA':>8s}")
    for name, first, second, width in straps:
        limit = sum(density_ma_per_um(layer) for layer in (first, second) if layer) * factor * width
        peak = PEAK_CURRENT * 1e3 / (200 if "unit" in name else 1)
        layers = first + ("+" + second if second else "")
        print(f"{name:30s} {layers:12s} {width:9.2f} {limit:9.1f} {peak:8.2f}")
        if limit < peak:
            sys.exit(f"{name} is too narrow for {peak} mA")
    vias = {name: float(re.search(rf"^LAYER {name}\n(.*?)DCCURRENTDENSITY AVERAGE ([\d.]+)", TECHLEF, re.M | re.S)[2]) for name in ("via", "via2")}
    stacks = int((array["middle"] - array["space"] / 2 - 1.2) / 1.0) + 1
    per_unit = PEAK_CURRENT * 1e3 / 200
    print(f"{'unit via stacks':30s} {'via+via2':12s} {stacks:9d} {stacks * min(vias.values()) * factor:9.1f} {per_unit:8.2f}")


def picture(path):
    """A small picture of the drawn layers that show the floor plan."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection
    colours = [("NWELL", "#d9d9d9"), ("HVI", "#efe3c8"), ("DIFF", "#3b9c3b"), ("TAP", "#7d7d2e"), ("POLY", "#c0392b"),
               ("RPM", "#f5b7b1"), ("MET3", "#5dade2"), ("CAPM", "#8e6e53")]
    shapes = {}
    for polygon in top.polygons:
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)
    figure, axes = plt.subplots(figsize=(8, 6))
    for layer, colour in colours:
        found = shapes.get(LAYER[layer], [])
        axes.add_collection(PolyCollection(found, facecolor=colour, edgecolor="none", alpha=0.45 if layer == "MET3" else 0.9))
    (x0, y0), (x1, y1) = top.bounding_box()
    axes.set_xlim(x0 - 2, x1 + 2)
    axes.set_ylim(y0 - 2, y1 + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title("natrail_core, drawn layers (metal 3 translucent)")
    figure.tight_layout()
    os.makedirs(os.path.dirname(path), exist_ok=True)
    figure.savefig(path, dpi=90)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--png", help="also draw a picture of the layout to this file")
    args = parser.parse_args()
    errors = schematic_errors()
    if errors:
        sys.exit("the tables differ from cells/natrail_core.sp:\n" + "\n".join(errors))
    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    array = draw_array()
    block = draw_block(array)
    library.write_gds(GDS)
    print(f"wrote {os.path.relpath(GDS, ROOT)}")
    report(array, block)
    if args.png:
        picture(args.png)
        print(f"wrote {args.png}")


if __name__ == "__main__":
    main()
