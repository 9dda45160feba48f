"""Settling time and peak after the last enable, and the driver's wait for ready."""
import argparse
import os

import numpy as np

from measure import figures
from measure.waves import WaveError, emit, read, run_folder, window

COLUMNS = ["output", "v(en)", "v(xdut.ready)", "v(xdut.pg)", "v(xdut.active)", "v(xdut.reference)"]


def start_up(waves, target, band, average):
    """Settling time and peak above target after the last rise of en, when ready rises after it, and how
    many times the power PMOS turned on (pg falling) before ready. sw itself rises with vout while both
    switches are open, so it is not counted."""
    time = waves["scale"]
    level = 0.5 * float(np.max(waves["v(en)"]))
    enabled = figures.crossings(time, waves["v(en)"], level, rising=True)
    if len(enabled) == 0:
        raise WaveError("en never rises")
    start = enabled[-1]

    # a re-enable counts only once the shutdown has finished
    disabled = figures.crossings(time, waves["v(en)"], level, rising=False)
    disabled = disabled[disabled < start]
    since = disabled[-1] if len(disabled) else time[0]
    before = (time >= since) & (time <= start)
    if not np.any(waves["v(xdut.active)"][before] < level):
        raise WaveError("active stays high from the last fall of en to its last rise")
    reference = waves["v(xdut.reference)"]
    if np.interp(start, time, reference) > 0.05 * reference[-1]:
        raise WaveError("the soft start's reference is not reset when en rises last")

    ready = figures.crossings(time, waves["v(xdut.ready)"], level, rising=True)
    ready = ready[ready > start]
    if len(ready) == 0:
        raise WaveError("ready never rises after en")
    switched = figures.crossings(time, waves["v(xdut.pg)"], level, rising=False)
    early = np.count_nonzero((switched > start) & (switched < ready[0]))
    settle = figures.settle_time(time, waves["output"], target, band, start, average)
    peak = float(np.max(waves["output"][time >= start])) - target
    return settle, ready[0] - start, early, peak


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
    settle, ready, early, peak = start_up(waves, args.target, args.band, args.average)
    emit("settle_us", 1e6 * settle)
    emit("ready_us", 1e6 * ready)
    emit("peak_mv", 1e3 * peak)
    print(f"switching_before_ready = {early}")


if __name__ == "__main__":
    main()
