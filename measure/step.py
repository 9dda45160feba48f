"""Output deviation on the load step up and on the step back, and the output at rest after it."""
import argparse
import os

from measure import figures
from measure.waves import emit, read, run_folder, window


def deviations(waves, up, down, settle, stop):
    time, vout = waves["scale"], waves["output"]
    before_up = figures.mean_between(time, vout, up - settle, up)
    before_down = figures.mean_between(time, vout, down - settle, down)
    return (figures.deviation(time, vout, before_up, up, down),
            figures.deviation(time, vout, before_down, down, stop))


def measure(path, up, down, rest, stop, before):
    waves = read(path, ["output"], until=stop)
    waves = window(waves, up - before, stop)
    dev_up, dev_down = deviations(waves, up, down, before, stop)
    rest_pp = figures.peak_to_peak_between(waves["scale"], waves["output"], rest, stop)
    return {"dev_up_mv": 1e3 * dev_up, "dev_down_mv": 1e3 * dev_down, "rest_pp_mv": 1e3 * rest_pp}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--waves", default="waves.txt")
    parser.add_argument("--up", type=float, required=True, help="time the step up starts")
    parser.add_argument("--down", type=float, required=True, help="time the step back starts")
    parser.add_argument("--rest", type=float, required=True, help="start of the span at zero load, to the stop")
    parser.add_argument("--stop", type=float, required=True)
    parser.add_argument("--before", type=float, default=0.5e-6, help="span averaged before each step")
    args = parser.parse_args()
    if not args.down < args.rest < args.stop:
        parser.error("--rest must fall between --down and --stop")
    result = measure(os.path.join(run_folder(), args.waves), args.up, args.down, args.rest, args.stop, args.before)
    for name, value in result.items():
        emit(name, value)


if __name__ == "__main__":
    main()
