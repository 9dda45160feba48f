"""Worst terminal voltages of each MOSFET type against its rating, its junctions' forward bias, the ground bounce and sw's excursions."""
import argparse
import os
import re
from collections import Counter

import numpy as np

from measure.waves import WaveError, emit, run_folder

# SkyWater SKY130 PDK documentation, Device Details, each device's "Operating Voltages where SPICE
# models are valid". Gate-drain and gate-bulk are held to the gate-source rating, and the reverse
# body bias to the far end of the VBS range.
RATINGS = {  # drain-source, gate-source, body forward, body reverse
    "nfet_01v8": (1.95, 1.95, 0.3, 1.95),
    "nfet_01v8_lvt": (1.95, 1.95, 0.3, 1.95),
    "pfet_01v8": (1.95, 1.95, 0.1, 1.95),
    "pfet_01v8_lvt": (1.95, 1.95, 0.1, 1.95),
    "pfet_01v8_hvt": (1.95, 1.95, 0.1, 1.95),
    "nfet_03v3_nvt": (3.3, 3.3, 0.0, 3.3),
    "nfet_g5v0d10v5": (11.0, 5.5, 0.0, 5.5),
    "pfet_g5v0d10v5": (11.0, 5.5, 0.0, 5.5),
}
RATING_OF = {"drain-source": 0, "gate-source": 1, "gate-drain": 1, "gate-bulk": 1, "body forward": 2, "body reverse": 3}
# The forward bias of a junction is judged apart from the voltages across the device, which stress its
# oxide and junctions. A drain that an edge couples a few tens of millivolts past its rail forward-biases
# its junction without stressing anything, and the kit documents the 5 V and native devices only up to 0 V.
FORWARD = "body forward"
KIT = "sky130_fd_pr__"
LEFT_OUT = {"res_": "resistors", "cap_mim_": "capacitors"}
GROUNDS = {"0", "gnd"}

# board nodes
SWITCH = "sw"
POWER_GROUND = "pgnd_die"
GROUND = "vss_die"
SUPPLY = "vin_die"

# A diffusion on sw is a power switch's body diode, which conducts in every dead time by design.
# It is left out of the body figures, and sw is held within these bounds instead.
SWITCH_BELOW = 0.8
SWITCH_ABOVE = 0.8

# points judged at once
CHUNK = 2048


def raw_header(path):
    """The variable names, point count and data offset of an ngspice binary raw file."""
    if not os.path.exists(path):
        raise WaveError(f"{path} is missing")
    fields, names, listing = {}, [], False
    with open(path, "rb") as handle:
        while True:
            line = handle.readline()
            if not line:
                raise WaveError(f"{path} has no line Binary:, so it is not an ngspice binary raw file")
            text = line.decode("latin-1").rstrip("\r\n")
            if text.strip().lower() == "binary:":
                offset = handle.tell()
                break
            if listing and text[:1].isspace():
                words = text.split()
                if len(words) < 3 or words[0] != str(len(names)):
                    raise WaveError(f"{path} has a variable line out of order: {text.strip()[:60]}")
                names.append(words[1].lower())
            else:
                key, _, value = text.partition(":")
                fields[key.strip().lower()] = value.strip()
                listing = key.strip().lower() == "variables"
    if "real" not in fields.get("flags", "").split():
        raise WaveError(f"{path} has the flags '{fields.get('flags', '')}', not real")
    try:
        count, points = int(fields["no. variables"]), int(fields["no. points"])
    except (KeyError, ValueError):
        raise WaveError(f"{path} does not give its numbers of variables and points") from None
    if len(names) != count:
        raise WaveError(f"{path} lists {len(names)} variables, but its header gives {count}")
    if names[:1] != ["time"]:
        raise WaveError(f"{path} is not a transient run, its scale is {names[:1]}")
    if points < 2:
        raise WaveError(f"{path} holds {points} points")
    size, expected = os.path.getsize(path) - offset, 8 * points * count
    if size < expected:
        raise WaveError(f"{path} holds {size} bytes of values, fewer than the {expected} its header gives")
    if size > expected:
        raise WaveError(f"{path} holds {size} bytes of values, more than the {expected} of one plot")
    return names, points, offset


def raw_columns(path, header, wanted, until=None):
    """The time and the columns named, as points by columns, from a file that raw_header has read."""
    names, points, offset = header
    index = {name: number for number, name in enumerate(names)}
    data = np.memmap(path, dtype="<f8", mode="r", offset=offset, shape=(points, len(names)))
    columns = np.array(data[:, [0] + [index[name] for name in wanted]])
    del data
    if not np.all(np.isfinite(columns)):
        raise WaveError(f"{path} holds a value that is not finite")
    time = columns[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveError(f"{path}: its time runs backwards")
    if until is not None and time[-1] < until * (1 - 1e-6):
        raise WaveError(f"{path} ends at {time[-1]:.4g}, before {until:.4g}: the run was cut short")
    return time, columns[:, 1:]


def cards(path, title=False):
    """A netlist's cards in lower case, with comments dropped and continuation lines joined."""
    if not os.path.exists(path):
        raise WaveError(f"{path} is missing")
    with open(path) as handle:
        lines = handle.read().lower().splitlines()
    result = []
    for line in lines[1 if title else 0:]:
        line = re.sub(r"\s[;$].*", "", line).rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not result:
                raise WaveError(f"{path} opens with a continuation line")
            result[-1] += " " + line[1:]
        else:
            result.append(line.strip())
    return result


def leading(card):
    """The words of a card before its first parameter."""
    card = re.sub(r"\{[^}]*\}", "{}", re.sub(r"\s*=\s*", "=", card))
    words = []
    for word in card.split():
        if "=" in word or word == "params:":
            break
        words.append(word)
    return words


def parse(path, title=False):
    """The cells a netlist defines, as name to ports and instances, and its instances outside any cell."""
    cells, outside, inside, control = {}, [], None, False
    for card in cards(path, title):
        first = card.split()[0]
        if first in (".control", ".endc"):
            control = first == ".control"
        elif control:
            continue
        elif first == ".subckt":
            words = leading(card)
            if inside is not None or len(words) < 2 or words[1] in cells:
                raise WaveError(f"{path}: '{card[:60]}' is nested, unnamed or defined twice")
            inside = cells[words[1]] = (words[2:], [])
        elif first == ".ends":
            inside = None
        elif first == ".end":
            break
        elif first.startswith("x"):
            words = leading(card)
            if len(words) < 3:
                raise WaveError(f"{path}: '{card[:60]}' names no nodes and cell")
            (outside if inside is None else inside[1]).append((words[0], words[1:-1], words[-1]))
    if inside is not None:
        raise WaveError(f"{path} ends inside a .subckt")
    return cells, outside


def flatten(cells, top):
    """Every kit device under the instances in top, as model, path and nodes named as ngspice names them."""
    devices = []

    def expand(instances, path, nets):
        for name, nodes, cell in instances:
            nodes = ["0" if node in GROUNDS else nets.get(node, path + node) for node in nodes]
            if cell.startswith(KIT):
                devices.append((cell[len(KIT):], path + name, nodes))
            elif cell in cells:
                ports, inner = cells[cell]
                if len(ports) != len(nodes):
                    raise WaveError(f"{path}{name} gives {cell} {len(nodes)} nodes, but it has {len(ports)} ports")
                expand(inner, f"{path}{name}.", dict(zip(ports, nodes)))
            else:
                raise WaveError(f"{path}{name} instantiates {cell}, which is neither a kit device nor a cell of the netlist")

    expand(top, "", {})
    return devices


def mosfets(devices):
    """The MOSFETs by type as (name, nodes), and how many kit devices of each other kind were left out."""
    judged, left_out = {}, Counter()
    for model, name, nodes in devices:
        kind = next((kind for prefix, kind in LEFT_OUT.items() if model.startswith(prefix)), None)
        if kind:
            left_out[kind] += 1
        elif model not in RATINGS:
            raise WaveError(f"{name} is a {KIT}{model}, which has no rating here")
        elif len(nodes) != 4:
            raise WaveError(f"{name} has {len(nodes)} nodes, not d g s b")
        else:
            judged.setdefault(model, []).append((name, nodes))
    if not judged:
        raise WaveError("the deck's instances hold no MOSFET")
    return judged, left_out


def quantities(voltages, terminals, diffusions, nmos):
    """Each quantity of each group, as points by groups, from the columns of its terminals and of the
    diffusions that its body figures take."""
    drain, gate, source, bulk = (voltages[:, index] for index in terminals)
    low, high = np.minimum(drain, source), np.maximum(drain, source)
    source, drain = (low, high) if nmos else (high, low)
    body_low = np.minimum(*(voltages[:, index] for index in diffusions))
    body_high = np.maximum(*(voltages[:, index] for index in diffusions))
    return {
        "drain-source": high - low,
        "gate-source": np.abs(gate - source),
        "gate-drain": np.abs(gate - drain),
        "gate-bulk": np.abs(gate - bulk),
        "body forward": bulk - body_low if nmos else body_high - bulk,
        "body reverse": body_high - bulk if nmos else bulk - body_low,
    }


def judge(voltages, time, column, model, devices):
    """Each quantity's worst value over one type's devices, as (value, device, time)."""
    groups = {}
    for name, nodes in devices:
        groups.setdefault(tuple(column[node] for node in nodes), name)
    terminals = np.array(list(groups)).T
    drain, source = terminals[0], terminals[2]
    # a diffusion on sw is replaced by the other one in the body figures
    switch = column[SWITCH]
    diffusions = np.where(drain == switch, source, drain), np.where(source == switch, drain, source)
    exempt = (drain == switch) & (source == switch)
    peak = {quantity: np.full(len(groups), -np.inf) for quantity in RATING_OF}
    when = {quantity: np.zeros(len(groups), dtype=int) for quantity in RATING_OF}
    every = np.arange(len(groups))
    for start in range(0, len(time), CHUNK):
        found = quantities(voltages[start:start + CHUNK], terminals, diffusions, model.startswith("n"))
        for quantity, values in found.items():
            if quantity.startswith("body"):
                values[:, exempt] = -np.inf
            row = np.argmax(values, axis=0)
            top = values[row, every]
            better = top > peak[quantity]
            peak[quantity][better] = top[better]
            when[quantity][better] = start + row[better]
    names = list(groups.values())
    worst = {}
    for quantity in RATING_OF:
        index = int(np.argmax(peak[quantity]))
        worst[quantity] = (float(peak[quantity][index]), names[index], float(time[when[quantity][index]]))
    return worst


def measure(raw, netlist, deck, until=None, keep=False):
    """The worst of each type and quantity, the figures, and the detail lines to print before them."""
    cells, _ = parse(netlist)
    own, top = parse(deck, title=True)
    if not top:
        raise WaveError(f"{deck} instantiates no cell")
    judged, left_out = mosfets(flatten(cells | own, top))

    # columns needed
    header = raw_header(raw)
    available = set(header[0])
    nodes = [SWITCH, POWER_GROUND, GROUND, SUPPLY]
    for node in nodes:
        if f"v({node})" not in available:
            raise WaveError(f"{raw} has no column v({node}) for the board's node {node}")
    for devices in judged.values():
        for name, terminals in devices:
            for node in terminals:
                if node != "0" and f"v({node})" not in available:
                    raise WaveError(f"{name}'s node {node} has no column v({node}) in {raw}")
                if node != "0" and node not in nodes:
                    nodes.append(node)
    time, columns = raw_columns(raw, header, [f"v({node})" for node in nodes], until)
    if not keep:
        os.remove(raw)
    voltages = np.column_stack([columns, np.zeros(len(time))])
    column = {node: index for index, node in enumerate(nodes)} | {"0": len(nodes)}

    # each type
    worst, margins, forwards, lines = {}, {}, {}, []
    for model in sorted(judged):
        worst[model] = judge(voltages, time, column, model, judged[model])
        margins[f"margin_{model}_v"] = min(RATINGS[model][RATING_OF[quantity]] - value
                                           for quantity, (value, _, _) in worst[model].items() if quantity != FORWARD)
        forwards[f"forward_margin_{model}_v"] = RATINGS[model][RATING_OF[FORWARD]] - worst[model][FORWARD][0]
        for quantity, (value, device, moment) in worst[model].items():
            bound = RATINGS[model][RATING_OF[quantity]]
            if np.isfinite(value):
                lines.append(f"{model} {quantity} {value:.3f} V of {bound:g} at {device}, {1e6 * moment:.3f} us")
            else:
                lines.append(f"{model} {quantity} not judged, as every device has both diffusions on {SWITCH}")

    # grounds and sw
    sw, pgnd, vss, vin = (voltages[:, column[node]] for node in (SWITCH, POWER_GROUND, GROUND, SUPPLY))
    low, high, bounce = sw - pgnd, sw - vin, np.abs(pgnd - vss)
    lines.append(f"{SWITCH} low {low.min():.3f} V against {POWER_GROUND}, bound -{SWITCH_BELOW:g}, at {1e6 * time[np.argmin(low)]:.3f} us")
    lines.append(f"{SWITCH} high {high.max():.3f} V against {SUPPLY}, bound {SWITCH_ABOVE:g}, at {1e6 * time[np.argmax(high)]:.3f} us")
    lines.append(f"ground bounce {1e3 * bounce.max():.1f} mV between {POWER_GROUND} and {GROUND} at {1e6 * time[np.argmax(bounce)]:.3f} us")
    lines.append(f"MOSFETs judged {sum(len(devices) for devices in judged.values())}")
    lines += [f"kit {kind} left out {left_out[kind]}" for kind in LEFT_OUT.values()]

    figures = {"rating_margin_v": min(margins.values())}
    figures |= margins
    figures["forward_margin_v"] = min(*forwards.values(), low.min() + SWITCH_BELOW, SWITCH_ABOVE - high.max())
    figures |= forwards
    figures |= {"ground_bounce_mv": 1e3 * bounce.max(), "sw_low_v": low.min(), "sw_high_v": high.max()}
    return worst, {name: float(value) for name, value in figures.items()}, lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--raw", default="ratings.raw")
    parser.add_argument("--netlist", default="cells.spice")
    parser.add_argument("--deck", default="run.sp")
    parser.add_argument("--stop", type=float, help="time the run must reach")
    parser.add_argument("--keep", action="store_true", help="keep the raw file, which is otherwise deleted once read")
    args = parser.parse_args()
    folder = run_folder()
    paths = (os.path.join(folder, name) for name in (args.raw, args.netlist, args.deck))
    _, figures, lines = measure(*paths, until=args.stop, keep=args.keep)
    for line in lines:
        print(line)
    for name, value in figures.items():
        emit(name, value)


if __name__ == "__main__":
    main()
