"""Phase margin and crossover of the linear loop from the loop bench's ac runs."""
import argparse
import os

from measure import figures
from measure.waves import WaveError, emit, read, run_folder


def loop_figures(path):
    data = read(path, ["loop_real", "loop_imag"])
    gain = data["loop_real"] + 1j * data["loop_imag"]
    return figures.phase_margin(data["scale"], gain)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", nargs="+", help="files of loop gain, one for each load capacitance")
    args = parser.parse_args()
    margins, crossovers = [], []
    for name in args.runs:
        margin, crossover = loop_figures(os.path.join(run_folder(), name))
        margins.append(margin)
        crossovers.append(crossover)
        emit(f"pm_{os.path.splitext(name)[0]}_deg", margin)
        emit(f"crossover_{os.path.splitext(name)[0]}_mhz", 1e-6 * crossover)
    if not margins:
        raise WaveError("no loop runs")
    emit("pm_deg", min(margins))
    emit("crossover_mhz", 1e-6 * min(crossovers))


if __name__ == "__main__":
    main()
