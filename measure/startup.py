"""Time from enable until the mean output stays within 2% of its target."""
import argparse
import os

import numpy as np

from measure import figures
from measure.waves import WaveError, emit, read, run_folder, window


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--waves", default="waves.txt")
    parser.add_argument("--stop", type=float, required=True)
    parser.add_argument("--target", type=float, default=1.1)
    parser.add_argument("--band", type=float, default=0.02)
    parser.add_argument("--average", type=float, default=0.5e-6, help="span of the running mean")
    args = parser.parse_args()
    waves = read(os.path.join(run_folder(), args.waves), ["v(vout)", "v(en)"], until=args.stop)
    waves = window(waves, waves["scale"][0], args.stop)
    time = waves["scale"]
    level = 0.5 * float(np.max(waves["v(en)"]))
    enabled = figures.crossings(time, waves["v(en)"], level, rising=True)
    if len(enabled) != 1:
        raise WaveError(f"en rises {len(enabled)} times, not once")
    settle = figures.settle_time(time, waves["v(vout)"], args.target, args.band, enabled[0], args.average)
    emit("settle_us", 1e6 * settle)


if __name__ == "__main__":
    main()
