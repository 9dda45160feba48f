"""Synthetic waveforms with known answers, written as ngspice's wrdata writes them."""
import numpy as np


def write(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in data:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def buck(stop=8e-6, step=0.5e-9, frequency=5e6, ripple=0.012, vin=1.8, vout=1.1, load=15e-3,
         supply=11e-3, high=2e-3, low=0.5e-3, delay_high=10e-9, delay_low=6e-9):
    """A switching run. sw rises at each whole period and stays high for 40% of it. The linear current
    rises while sw is low and falls while it is high, and runs past high by delay_high and below low
    by delay_low before each turn."""
    time = np.arange(0.0, stop + step / 2, step)
    phase = (time * frequency) % 1.0
    swing = (high - low) / (1 - frequency * (delay_high / 0.6 + delay_low / 0.4))
    peak = high + swing * frequency * delay_high / 0.6
    valley = low - swing * frequency * delay_low / 0.4
    linear = np.where(phase < 0.4, peak - swing * phase / 0.4, valley + swing * (phase - 0.4) / 0.6)
    triangle = np.where(phase < 0.5, 2 * phase, 2 - 2 * phase) - 0.5
    columns = {
        "output": vout + ripple * triangle,
        "v(sw)": np.where(phase < 0.4, vin, 0.0),
        "supply": np.full_like(time, vin),
        "i(lbond_vin)": np.full_like(time, supply),
        "i(linductor)": load - linear,
        "@iload[current]": np.full_like(time, load),
    }
    expected = {
        "ripple_mv": 1e3 * ripple,
        "fsw_mhz": 1e-6 * frequency,
        "inductor_share_pct": 100 * (1 - (peak + valley) / 2 / load),
        "eff_pct": 100 * vout * load / (vin * supply),
        "delay_high_ns": 1e9 * delay_high,
        "delay_low_ns": 1e9 * delay_low,
        "linear_peak_ma": 1e3 * peak,
        "linear_valley_ma": 1e3 * valley,
        "vout_cycle_mean_v": vout,
    }
    return time, columns, expected
