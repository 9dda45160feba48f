"""Static trip points of the current comparator, as ratios to the window currents."""
import argparse
import os

from measure import figures
from measure.switching import range_setting
from measure.waves import emit, read, run_folder

WINDOW = {0: (2e-3, 0.5e-3), 1: (1e-3, 0.25e-3)}


def trip_ratios(up, down, setting):
    upper, lower = figures.trip_points(up["linear"], up["state"], down["linear"], down["state"], 0.5)
    high, low = WINDOW[setting]
    return upper / high, lower / low, upper, lower


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--up", default="trip_up.txt")
    parser.add_argument("--down", default="trip_down.txt")
    args = parser.parse_args()
    folder = run_folder()
    up = read(os.path.join(folder, args.up), ["linear", "state"])
    down = read(os.path.join(folder, args.down), ["linear", "state"])
    high_ratio, low_ratio, upper, lower = trip_ratios(up, down, range_setting())
    emit("high_ratio", high_ratio)
    emit("low_ratio", low_ratio)
    emit("trip_high_ma", 1e3 * upper)
    emit("trip_low_ma", 1e3 * lower)


if __name__ == "__main__":
    main()
