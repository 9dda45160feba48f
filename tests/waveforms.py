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
         supply=11e-3, high=2e-3, swing=1.5e-3, delay=10e-9):
    """A switching run. sw rises at each whole period and stays high for 40% of it. The linear current
    rises while sw is low and passes high exactly delay before each rising edge of sw."""
    time = np.arange(0.0, stop + step / 2, step)
    phase = (time * frequency) % 1.0
    slope = swing / 0.6
    peak = high + slope * delay * frequency
    linear = np.where(phase < 0.4, peak - swing * phase / 0.4, peak - swing + slope * (phase - 0.4))
    triangle = np.where(phase < 0.5, 2 * phase, 2 - 2 * phase) - 0.5
    columns = {
        "v(vout)": vout + ripple * triangle,
        "v(sw)": np.where(phase < 0.4, vin, 0.0),
        "v(vin)": np.full_like(time, vin),
        "i(lbond_vin)": np.full_like(time, supply),
        "i(linductor)": load - linear,
        "@iload[current]": np.full_like(time, load),
    }
    expected = {
        "ripple_mv": 1e3 * ripple,
        "fsw_mhz": 1e-6 * frequency,
        "inductor_share_pct": 100 * (1 - (peak - swing / 2) / load),
        "eff_pct": 100 * vout * load / (vin * supply),
        "chain_delay_ns": 1e9 * delay,
        "vout_cycle_mean_v": vout,
    }
    return time, columns, expected
