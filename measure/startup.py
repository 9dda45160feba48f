"""Time from enable until the mean output stays within 2% of its target, and the driver's wait for ready."""
import argparse
import os

import numpy as np

from measure import figures
from measure.waves import WaveError, emit, read, run_folder, window

COLUMNS = ["v(vout)", "v(en)", "v(xdut.ready)", "v(xdut.pg)"]


def start_up(waves, target, band, average):
    """Settling time after en rises, when ready rises after en, and how many times the power PMOS turned on
    (pg falling) before ready. sw itself rises with vout while both switches are open, so it is not counted."""
    time = waves["scale"]
    level = 0.5 * float(np.max(waves["v(en)"]))
    enabled = figures.crossings(time, waves["v(en)"], level, rising=True)
    if len(enabled) != 1:
        raise WaveError(f"en rises {len(enabled)} times, not once")
    ready = figures.crossings(time, waves["v(xdut.ready)"], level, rising=True)
    ready = ready[ready > enabled[0]]
    if len(ready) == 0:
        raise WaveError("ready never rises after en")
    switched = figures.crossings(time, waves["v(xdut.pg)"], level, rising=False)
    early = np.count_nonzero((switched > enabled[0]) & (switched < ready[0]))
    settle = figures.settle_time(time, waves["v(vout)"], target, band, enabled[0], average)
    return settle, ready[0] - enabled[0], early


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--waves", default="waves.txt")
    parser.add_argument("--stop", type=float, required=True)
    parser.add_argument("--target", type=float, default=1.1)
    parser.add_argument("--band", type=float, default=0.02)
    parser.add_argument("--average", type=float, default=0.5e-6, help="span of the running mean")
    args = parser.parse_args()
    waves = read(os.path.join(run_folder(), args.waves), COLUMNS, until=args.stop)
    waves = window(waves, waves["scale"][0], args.stop)
    settle, ready, early = start_up(waves, args.target, args.band, args.average)
    emit("settle_us", 1e6 * settle)
    emit("ready_us", 1e6 * ready)
    print(f"switching_before_ready = {early}")


if __name__ == "__main__":
    main()
