#!/usr/bin/env python3
"""Sizes of natrail_power, natrail_zcd and natrail_driver from the gm/ID tables."""
import math
import sys

sys.path.insert(0, __file__.rsplit("/", 1)[0])
from gmid import Device  # noqa: E402

VIN_MIN = 1.65
VIN = 1.8
RON_TARGET = 1.75
FINGER = 5.0
# junction of one unshared finger, 0.29 um of diffusion beside the gate
DIFFUSION = 0.29

# the square-law triode estimate below misses velocity saturation, which at L = 0.15 um
# lowers the NMOS saturation current far more than its triode conductance; the factor is
# the switch bench's measured on-resistance over this estimate at ss, -40 C
BENCH_FACTOR = {"nfet_01v8": 0.69, "pfet_01v8": 1.0}

SWITCH_FREQUENCY = 12e6
OUTPUT_POWER = 1.1 * 15e-3

TRIP_CURRENT = 2e-3
UNIT_CURRENT = 5e-6
# The detector decides about 115 ns after its static trip on the 23 mA/us freewheel slope
# (switch bench at tt), because detect charges with only about 0.1 uA per mV of overdrive.
# The static trip is raised by that lag.
DECISION_LAG = 2.7e-3
TIMER_DELAY = 0.35e-6
TIMER_CAPACITANCE = 1e-12
HIGH_PO_SHEET = 325.0
HIGH_PO_WIDTH = 0.35

# Pelgrom coefficients of the kit in V um
AVT = {"nfet_01v8": 3.356e-3, "pfet_01v8": 5.856e-3}


def on_resistance_width(device):
    """Resistance times width at ss, -40 C with the gate at VIN_MIN."""
    values = Device("ss", device, 0.15).at_vgs(VIN_MIN)
    overdrive = VIN_MIN - values["vth_v"]
    # the table is taken at VDS = 0.6 V, in triode when the overdrive exceeds it
    drain = min(0.6, overdrive)
    gain = values["id_per_um_a"] / (overdrive * drain - drain ** 2 / 2)
    return BENCH_FACTOR[device] / (gain * overdrive)


def switches():
    widths = {}
    for device in ("pfet_01v8", "nfet_01v8"):
        ron_width = on_resistance_width(device)
        fingers = math.ceil(ron_width / RON_TARGET / FINGER)
        width = fingers * FINGER
        gate = Device("tt", device, 0.15).at_vgs(VIN)["cgg_per_um_f"] * width
        drive = gate * VIN ** 2 * SWITCH_FREQUENCY
        print(f"{device}: {ron_width:.0f} ohm um at ss -40 C, {fingers} fingers of {FINGER} um "
              f"for {ron_width / width:.2f} ohm (target {RON_TARGET}), gate {gate * 1e12:.2f} pF, "
              f"drive {drive * 1e3:.3f} mW at 12 MHz ({100 * drive / OUTPUT_POWER:.2f}% of the output)")
        widths[device] = (fingers, gate)
    print(f"finger junction: ad = as = {FINGER * DIFFUSION:.2f} um2, pd = ps = {2 * (FINGER + DIFFUSION):.2f} um")
    return widths


def buffers(widths):
    unit = (Device("tt", "nfet_01v8", 0.15).at_vgs(VIN)["cgg_per_um_f"] * 1.0
            + Device("tt", "pfet_01v8", 0.15).at_vgs(VIN)["cgg_per_um_f"] * 2.0)
    for name, device, stages in (("pg", "pfet_01v8", 4), ("ng", "nfet_01v8", 3)):
        load = widths[device][1]
        taper = (load / unit) ** (1 / (stages + 1))
        sizes = [taper ** k for k in range(1, stages + 1)]
        print(f"{name} buffer: load {load * 1e12:.2f} pF, {stages} stages after a unit gate "
              f"(nfet 1 um, pfet 2 um, {unit * 1e15:.1f} fF), taper {taper:.1f}, stage multiples "
              + ", ".join(f"{size:.0f}" for size in sizes))


def detector(widths):
    nmos_width = widths["nfet_01v8"][0] * FINGER
    # the replica is a string of power fingers, so its ratio holds over corners
    series = round((TRIP_CURRENT + DECISION_LAG) / UNIT_CURRENT * FINGER / nmos_width)
    ratio = nmos_width * series / FINGER
    static = ratio * UNIT_CURRENT
    print(f"replica: {series} fingers in series, ratio {ratio:.0f}, static trip {static * 1e3:.2f} mA, "
          f"{(static - DECISION_LAG) * 1e3:.2f} mA after the decision lag")

    # a larger pair couples the sw ramp into the shared gate through its own gate capacitance
    width, length = 40.0, 2.0
    sense = Device("tt", "nfet_01v8", length)
    density = UNIT_CURRENT / width
    index = int(abs(sense.table["id_per_um_a"] - density).argmin())
    sense_gm_id = sense.table["gm_id_per_v"][index]
    source = Device("tt", "pfet_01v8", 2.0)
    index = int(abs(source.table["id_per_um_a"] - UNIT_CURRENT / 8.0).argmin())
    source_gm_id = source.table["gm_id_per_v"][index]
    sense_sigma = math.sqrt(2) * AVT["nfet_01v8"] / math.sqrt(width * length)
    # each source is sixteen bias units, four in parallel four times in series
    source_sigma = math.sqrt(2) * AVT["pfet_01v8"] / math.sqrt(16 * 8.0 * 2.0) * source_gm_id / sense_gm_id
    offset = math.hypot(sense_sigma, source_sigma)
    ron_tt = on_resistance_width("nfet_01v8") / nmos_width / 0.9
    print(f"comparator pair nfet {width}/{length}: gm/ID {sense_gm_id:.1f}, sigma {sense_sigma * 1e3:.2f} mV; "
          f"sources gm/ID {source_gm_id:.1f}, {source_sigma * 1e3:.2f} mV referred to sw; "
          f"offset {offset * 1e3:.2f} mV, 3 sigma {3 * offset / ron_tt * 1e3:.2f} mA at about {ron_tt:.2f} ohm")


def timer():
    resistance = TIMER_DELAY / math.log(2) / TIMER_CAPACITANCE
    side = math.sqrt(TIMER_CAPACITANCE / 2e-15)
    length = resistance / HIGH_PO_SHEET * HIGH_PO_WIDTH
    print(f"timer: {TIMER_DELAY * 1e6:.2f} us to half supply, cap_mim_m3_1 {side:.1f} um square, "
          f"res_high_po {resistance / 1e3:.0f} kohm, w {HIGH_PO_WIDTH} l {length:.0f} um "
          f"(four segments of {length / 4:.1f} um)")


def main():
    widths = switches()
    buffers(widths)
    detector(widths)
    timer()


if __name__ == "__main__":
    main()
