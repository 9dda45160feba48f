"""Output deviation on the load step up and on the step back."""
import argparse
import os

from measure import figures
from measure.waves import emit, read, run_folder, window


def deviations(waves, up, down, settle, stop):
    time, vout = waves["scale"], waves["v(vout)"]
    before_up = figures.mean_between(time, vout, up - settle, up)
    before_down = figures.mean_between(time, vout, down - settle, down)
    return (figures.deviation(time, vout, before_up, up, down),
            figures.deviation(time, vout, before_down, down, stop))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--waves", default="waves.txt")
    parser.add_argument("--up", type=float, required=True, help="time the step up starts")
    parser.add_argument("--down", type=float, required=True, help="time the step back starts")
    parser.add_argument("--stop", type=float, required=True)
    parser.add_argument("--before", type=float, default=0.5e-6, help="span averaged before each step")
    args = parser.parse_args()
    waves = read(os.path.join(run_folder(), args.waves), ["v(vout)"], until=args.stop)
    waves = window(waves, args.up - args.before, args.stop)
    up, down = deviations(waves, args.up, args.down, args.before, args.stop)
    emit("dev_up_mv", 1e3 * up)
    emit("dev_down_mv", 1e3 * down)


if __name__ == "__main__":
    main()
