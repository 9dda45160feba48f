#!/usr/bin/env python3
"""Mean and sigma of each trip ratio over the mismatch samples of a sign-off run, as an RST table."""
import argparse
import csv
import re
import statistics
import sys
from collections import defaultdict

ROWS = {"trip_high": "upper trip", "trip_low": "lower trip"}


def samples(path):
    values = defaultdict(list)
    with open(path) as handle:
        for row in csv.DictReader(handle):
            if row["row"] not in ROWS:
                continue
            match = re.fullmatch(r"(\w+) range_sel=(\d)(?:\.0)? sample \d+", row["where"])
            if not match:
                raise SystemExit(f"{path}: cannot read where {row['where']!r}")
            values[row["row"], match[1], int(match[2])].append(float(row["value"]))
    if not values:
        raise SystemExit(f"{path} holds no trip samples")
    return values


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("values", help="spec/values.csv of a sign-off run")
    args = parser.parse_args()
    values = samples(args.values)
    print(".. list-table::\n   :header-rows: 1\n")
    print("   * - ratio\n     - corner\n     - range\n     - samples\n     - mean\n     - sigma\n     - least\n     - greatest\n     - outside 0.7 to 1.3")
    for (row, corner, range_sel), ratios in sorted(values.items(), key=lambda item: (item[0][0], item[0][2], item[0][1])):
        outside = sum(not 0.7 <= ratio <= 1.3 for ratio in ratios)
        print(f"   * - {ROWS[row]}\n     - {corner}\n     - {range_sel}\n     - {len(ratios)}\n     - {statistics.mean(ratios):.3f}\n"
              f"     - {statistics.stdev(ratios):.3f}\n     - {min(ratios):.3f}\n     - {max(ratios):.3f}\n     - {outside}")


if __name__ == "__main__":
    sys.exit(main())
