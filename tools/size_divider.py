#!/usr/bin/env python3
"""Resistor lengths of natrail_divider's string, from res_high_po's resistance per length and head."""
VREF = 0.6
VOUT = 1.1
TOTAL = 100e3
STEP = 0.005
RESET_CODE = 8
CODES = 16
# ohm per um and head ohm, fitted here to two lengths of each width at tt
RES_HIGH_PO = {0.35: (994.9, 963.0), 4.0: (81.14, 103.3)}


def length(resistance, width, pieces=1):
    per_um, head = RES_HIGH_PO[width]
    return (resistance / pieces - head) / per_um


def main():
    reset = VREF / VOUT
    step = reset * STEP
    lowest = reset - (CODES - 1 - RESET_CODE) * step
    highest = reset + RESET_CODE * step
    bottom = lowest * TOTAL
    top = (1 - highest) * TOTAL
    print(f"taps from {highest:.5f} (code 0, {VREF / highest:.4f} V) to {lowest:.5f} (code 15, {VREF / lowest:.4f} V)")
    print(f"step {step * TOTAL:.1f} ohm: w 4 l {length(step * TOTAL, 4.0):.2f} um")
    print(f"bottom {bottom / 1e3:.3f} kohm: two w 0.35 l {length(bottom, 0.35, 2):.2f} um")
    print(f"top {top / 1e3:.3f} kohm: two w 0.35 l {length(top, 0.35, 2):.2f} um")
    print(f"string current at {VOUT} V: {VOUT / TOTAL * 1e6:.1f} uA")


if __name__ == "__main__":
    main()
