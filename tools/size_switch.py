#!/usr/bin/env python3
"""Sizes of natrail_power's 5 V switches and of their gate buffers, from ngspice runs of the decks
in benches/dev."""
import concurrent.futures
import math
import os
import re
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = os.path.join(ROOT, "benches", "dev")
OUT = os.path.join(ROOT, "build", "size_switch")

CORNERS = {"ss_cold": "ss, -40 C, 1.65 V", "tt": "tt, 27 C, 1.8 V", "ff_hot": "ff, 105 C, 1.95 V"}
DEVICES = {"p": "pfet_g5v0d10v5", "n": "nfet_g5v0d10v5"}
RON_TARGET = 2.0
MARGIN = 0.10
FINGER_STEP = {"p": 4, "n": 2}

OUTPUT_POWER = 1.1 * 15e-3
FREQUENCIES = {"today": 3e6, "range 0": 6e6, "range 1": 12e6}

# The PMOS turns on slowly, so that the current spike into sw stays small as the PMOS takes the
# inductor current over from the NMOS's body diode and recovers that diode.
EDGES = {"pg_rise": 1.5e-9, "pg_fall": 4e-9, "ng_rise": 1.5e-9, "ng_fall": 1.5e-9}
PULLS = {"pg_rise": "pg_up", "pg_fall": "pg_down", "ng_rise": "ng_up", "ng_fall": "ng_down"}
EDGE_TOLERANCE = 0.1
# 1.8 V stages and one 5 V stage per buffer, after a unit gate. The counts keep the driver's polarity.
STAGES = {"pg": 4, "ng": 3}


def run(deck, name, **params):
    """Measurements printed by one batch run of a deck, with its .param's set through -D."""
    options = [item for key, value in params.items() for item in ("-D", f"{key}={value}")]
    result = subprocess.run(["ngspice", "-b", *options, os.path.join(DECKS, deck)],
                            capture_output=True, text=True, cwd=OUT)
    log = os.path.join(OUT, f"{name}.log")
    with open(log, "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"(?m)^Error", result.stdout + result.stderr):
        raise SystemExit(f"{deck} failed, see {log}")
    return {match[1]: float(match[2]) for match in re.finditer(r"(?m)^(\w+)\s+=\s+(\S+)", result.stdout)}


def switches(fingers):
    print("on-resistance of one finger, gate at full vin, 50 mV across")
    for corner, label in CORNERS.items():
        print(f"  {label}: " + ", ".join(f"{device} {fingers[corner][f'on_resistance_{side}']:.0f} ohm"
                                         for side, device in DEVICES.items()))
    counts = {}
    width = fingers["tt"]["finger"] * 1e6
    for side, device in DEVICES.items():
        resistance = fingers["ss_cold"][f"on_resistance_{side}"]
        step = FINGER_STEP[side]
        counts[side] = step * math.ceil(resistance / (RON_TARGET * (1 - MARGIN)) / step)
        spread = ", ".join(f"{fingers[corner][f'on_resistance_{side}'] / counts[side]:.2f} ohm at {corner}"
                           for corner in CORNERS)
        print(f"{device}: {counts[side]} fingers of {width:.0f} um, L {fingers['tt']['finger_length'] * 1e6:.1f} um "
              f"({counts[side] * width:.0f} um) for {RON_TARGET} ohm less {MARGIN:.0%}, {spread}")
    return counts


def gate_charge(tt, counts):
    supply = tt["supply"]
    print(f"gate charge at tt over 0 to {supply:.2f} V, with the drain at the source and over the switching edge")
    total = 0.0
    for side, device in DEVICES.items():
        gate, edge = abs(tt[f"gate_charge_{side}"]), abs(tt[f"edge_charge_{side}"])
        total += edge * counts[side]
        print(f"  {device}: {gate * 1e15:.2f} fC ({gate / supply * 1e15:.2f} fF) and {edge * 1e15:.2f} fC a finger, "
              f"{gate / supply * counts[side] * 1e12:.2f} pF and {edge * counts[side] * 1e12:.2f} pC a switch")
    for name, frequency in FREQUENCIES.items():
        power = total * supply * frequency
        print(f"gate drive at {frequency / 1e6:.0f} MHz ({name}): {power * 1e3:.3f} mW, "
              f"{power / OUTPUT_POWER:.2%} of the {OUTPUT_POWER * 1e3:.1f} mW output")


def switch_node(tt, counts):
    supply = tt["supply"]
    print(f"finger diffusion: ad = as = {tt['drain_area'] * 1e12:.2f} um2, "
          f"pd = ps = {tt['drain_perimeter'] * 1e6:.2f} um")
    junctions = overlaps = 0.0
    for side, device in DEVICES.items():
        overlap = tt[f"overlap_charge_{side}"] / supply
        junction = tt[f"drain_charge_{side}"] / supply - overlap
        junctions += junction * counts[side]
        overlaps += overlap * counts[side]
        print(f"  {device} off, sw from 0 to {supply:.2f} V: junction {junction * 1e15:.2f} fF, "
              f"gate overlap {overlap * 1e15:.2f} fF a finger")
    print(f"sw capacitance of both switches at tt: junctions {junctions * 1e12:.2f} pF, "
          f"{(junctions + overlaps) * 1e12:.2f} pF with the gate overlaps")


def buffers(tt, counts):
    supply = tt["supply"]
    unit = abs(tt["unit_charge"]) / supply
    finger = {side: abs(tt[f"gate_charge_{side}"]) / supply for side in DEVICES}
    miller = (abs(tt["edge_charge_p"]) - abs(tt["gate_charge_p"])) / supply * counts["p"]

    # first guess from an RC edge, then scaled by the edges found
    loads = {"pg": finger["p"] * counts["p"] + miller, "ng": finger["n"] * counts["n"]}
    last = {}
    for edge, pull in PULLS.items():
        side = "p" if pull.endswith("up") else "n"
        last[pull] = max(1, round(2.2 * tt[f"on_resistance_{side}"] * loads[edge.split("_")[0]] / EDGES[edge]))

    for attempt in range(4):
        sizes = {"pmos_fingers": counts["p"], "nmos_fingers": counts["n"], "miller": f"{miller:.4g}", **last}
        tapers = {}
        for gate, stages in STAGES.items():
            load = last[f"{gate}_up"] * finger["p"] + last[f"{gate}_down"] * finger["n"]
            tapers[gate] = (load / unit) ** (1 / stages)
            for stage in range(1, stages):
                sizes[f"{gate}_{stage}"] = round(tapers[gate] ** stage)
        result = run("switch_buffer.sp", f"switch_buffer_{attempt}", **sizes)
        ratios = {edge: result[edge] / target for edge, target in EDGES.items()}
        if all(abs(ratio - 1) < EDGE_TOLERANCE for ratio in ratios.values()):
            break
        for edge, pull in PULLS.items():
            last[pull] = max(1, round(last[pull] * ratios[edge]))

    print(f"buffers at tt after a unit gate (nfet_01v8 1 um, pfet_01v8 2 um, {unit * 1e15:.2f} fF), "
          f"10 to 90% edges into the switch with its drain at the source")
    print(f"  pg load {loads['pg'] * 1e12:.2f} pF, the PMOS's gate and {miller * 1e12:.2f} pF "
          f"for its charge over the sw swing")
    for gate, stages in STAGES.items():
        multiples = ", ".join(str(sizes[f"{gate}_{stage}"]) for stage in range(1, stages))
        print(f"  {gate}: taper {tapers[gate]:.2f}, 1.8 V stages on vin and vss of {multiples} units, "
              f"last stage {sizes[f'{gate}_up']} pfet_g5v0d10v5 fingers on vin and {sizes[f'{gate}_down']} "
              f"nfet_g5v0d10v5 fingers on pgnd ({tapers[gate] ** stages:.0f} units)")
    for edge, target in EDGES.items():
        print(f"  {edge.replace('_', ' ')} {result[edge] * 1e9:.2f} ns (aim {target * 1e9:.1f} ns)")
    return result


def delay(result):
    print("delay from the unit gate's input to the gate's half swing at tt: "
          + ", ".join(f"{edge.replace('_', ' ')} {result[f'{edge}_delay'] * 1e9:.2f} ns" for edge in EDGES))


def main():
    os.makedirs(OUT, exist_ok=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        runs = {corner: pool.submit(run, f"switch_finger_{corner}.sp", f"switch_finger_{corner}") for corner in CORNERS}
        fingers = {corner: future.result() for corner, future in runs.items()}
    counts = switches(fingers)
    gate_charge(fingers["tt"], counts)
    switch_node(fingers["tt"], counts)
    delay(buffers(fingers["tt"], counts))


if __name__ == "__main__":
    main()
