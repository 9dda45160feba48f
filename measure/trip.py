"""Static trip points of the current comparator, as ratios to the window currents."""
import argparse
import os

import numpy as np

from measure import figures
from measure.switching import WINDOW, range_setting
from measure.waves import emit, read, run_folder


def trip_ratios(current, state, setting):
    """Ratios of the upper and lower trip to the window currents, from a slow ramp up and back."""
    turn = int(np.argmax(current))
    upper, lower = figures.trip_points(current[:turn + 1], state[:turn + 1], current[turn:], state[turn:], 0.5)
    high, low = WINDOW[setting]
    return upper / high, lower / low, upper, lower


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--waves", default="trip.txt")
    parser.add_argument("--stop", type=float, required=True)
    args = parser.parse_args()
    waves = read(os.path.join(run_folder(), args.waves), ["sensed_current", "output_state"], until=args.stop)
    high_ratio, low_ratio, upper, lower = trip_ratios(waves["sensed_current"], waves["output_state"], range_setting())
    emit("high_ratio", high_ratio)
    emit("low_ratio", low_ratio)
    emit("trip_high_ma", 1e3 * upper)
    emit("trip_low_ma", 1e3 * lower)


if __name__ == "__main__":
    main()
