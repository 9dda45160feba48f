"""Synthetic waveforms with known answers, written as ngspice's wrdata and write commands write them."""
import numpy as np


def write(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in data:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def write_raw(path, columns, flags="real"):
    """The columns as ngspice's write command writes a binary raw file, the first column being the scale."""
    names = list(columns)
    data = np.column_stack([columns[name] for name in names]).astype("<f8")
    kinds = ["time"] + ["current" if name.startswith("i(") else "voltage" for name in names[1:]]
    lines = ["Title: synthetic run", "Plotname: Transient Analysis", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {len(data)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(zip(names, kinds))]
    with open(path, "wb") as handle:
        handle.write(("\n".join(lines) + "\nBinary:\n").encode())
        handle.write(data.tobytes())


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


def enables(rises, overshoots, decays, stop=12e-6, step=1e-9, vdd=1.8, target=1.1, ramp=1e-6, ready_after=0.5e-6,
            low_for=2e-6, active_after=0.35e-6):
    """Start-ups at each time in rises. vout ramps linearly to target plus its overshoot in ramp, then
    returns to target with its decay time. en falls low_for before the next rise, active falls
    active_after later and vout then drops to zero. ready follows active after ready_after, and the
    soft start's reference rises from zero with ready."""
    time = np.arange(0.0, stop + step / 2, step)
    en = np.zeros_like(time)
    active = np.zeros_like(time)
    ready = np.zeros_like(time)
    vout = np.zeros_like(time)
    reference = np.zeros_like(time)
    for index, (rise, overshoot, decay) in enumerate(zip(rises, overshoots, decays)):
        following = rises[index + 1] if index + 1 < len(rises) else np.inf
        fall = following - low_for
        off = fall + active_after
        on = (time >= rise) & (time < fall)
        en[on] = vdd
        active[(time >= rise) & (time < off)] = vdd
        held = (time >= rise + ready_after) & (time < off)
        ready[held] = vdd
        reference[held] = 0.6 * (1 - np.exp(-(time[held] - rise - ready_after) / 0.5e-6))
        since = time - rise
        rising = (time >= rise) & (since < ramp)
        vout[rising] = (target + overshoot) * since[rising] / ramp
        after = (since >= ramp) & (time < off)
        vout[after] = target + overshoot * np.exp(-(since[after] - ramp) / decay)
        dropped = (time >= off) & (time < following)
        vout[dropped] = vout[np.searchsorted(time, off) - 1] * np.exp(-(time[dropped] - off) / 50e-9)
    columns = {
        "output": vout,
        "v(en)": en,
        "v(xdut.ready)": ready,
        "v(xdut.pg)": np.full_like(time, vdd),
        "v(xdut.active)": active,
        "v(xdut.reference)": reference,
    }
    return time, columns
