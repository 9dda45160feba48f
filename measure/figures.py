"""Figures from waveforms: each takes arrays and returns a number, and raises where the answer is not there."""
import numpy as np

from measure.waves import WaveError


def crossings(time, signal, level, rising=True):
    """Times where signal crosses level in one direction, interpolated."""
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def frequency(time, signal, level, least_cycles=3):
    edges = crossings(time, signal, level, rising=True)
    if len(edges) < least_cycles + 1:
        raise WaveError(f"{len(edges)} rising edges, too few to give a switching frequency")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def whole_cycles(time, signal, level, least_cycles=3):
    """The first and last rising edge, so that averages cover whole switching cycles."""
    edges = crossings(time, signal, level, rising=True)
    if len(edges) < least_cycles + 1:
        raise WaveError(f"{len(edges)} rising edges, too few for whole cycles")
    return edges[0], edges[-1]


def mean_between(time, signal, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise WaveError("no samples between the edges")
    return np.trapezoid(signal[inside], time[inside]) / (time[inside][-1] - time[inside][0])


def peak_to_peak(signal):
    return float(np.max(signal) - np.min(signal))


def peak_to_peak_between(time, signal, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise WaveError(f"no samples between {start:.4g} and {stop:.4g}")
    return peak_to_peak(signal[inside])


def efficiency(time, p_out, p_in, start, stop):
    delivered = mean_between(time, p_out, start, stop)
    drawn = mean_between(time, p_in, start, stop)
    if drawn <= 0:
        raise WaveError(f"input power {drawn:.3g} W is not positive")
    return 100.0 * delivered / drawn


def deviation(time, signal, before, start, stop):
    """Largest distance from the level held before the event, in the window after it."""
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise WaveError("no samples after the event")
    return float(np.max(np.abs(signal[inside] - before)))


def settle_time(time, signal, target, band, start, average):
    """Time from start until the running mean of signal stays within band of target, or raise."""
    step = time[1] - time[0]
    width = max(1, int(round(average / step)))
    kernel = np.ones(width) / width
    smooth = np.convolve(signal, kernel, mode="valid")
    centre = time[width - 1:]
    outside = np.abs(smooth - target) > band * abs(target)
    after = centre >= start
    if not np.any(after):
        raise WaveError("no samples after the start")
    if outside[after][-1]:
        raise WaveError("the output never settles within the band before the run ends")
    bad = np.nonzero(outside & after)[0]
    last = centre[bad[-1]] if len(bad) else start
    return float(last - start)


def trip_points(up_current, up_state, down_current, down_state, level):
    """Upper and lower trip of a hysteretic output, from a sweep up that starts low and a sweep down that starts high."""
    if not (up_state[0] < level <= up_state[-1]):
        raise WaveError("the sweep up does not run from a low output to a high one")
    if not (down_state[0] >= level > down_state[-1]):
        raise WaveError("the sweep down does not run from a high output to a low one")
    rise = np.nonzero((up_state[:-1] < level) & (up_state[1:] >= level))[0]
    fall = np.nonzero((down_state[:-1] >= level) & (down_state[1:] < level))[0]
    if len(rise) != 1 or len(fall) != 1:
        raise WaveError(f"expected one rise on the way up and one fall on the way down, found {len(rise)} and {len(fall)}")
    k, j = rise[0], fall[0]
    upper = np.interp(level, up_state[k:k + 2], up_current[k:k + 2])
    lower = np.interp(level, down_state[j:j + 2][::-1], down_current[j:j + 2][::-1])
    if lower >= upper:
        raise WaveError(f"the output falls at {lower:.4g}, not below where it rose ({upper:.4g}), so it has no hysteresis")
    return float(upper), float(lower)


def phase_margin(frequency_hz, loop_gain):
    """Phase margin and crossover of a complex loop gain T, with the loop closed as 1/(1+T)."""
    magnitude = np.abs(loop_gain)
    cross = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if len(cross) == 0:
        raise WaveError("the loop gain never falls through 1")
    k = cross[0]
    log_f = np.log10(frequency_hz[k:k + 2])
    log_m = np.log10(magnitude[k:k + 2])
    fc = 10 ** np.interp(0.0, log_m[::-1], log_f[::-1])
    phase = np.unwrap(np.angle(loop_gain))
    # a negative-feedback loop starts near 0 degrees; its margin is how far its phase at crossover stays from -180
    phase_c = np.degrees(np.interp(np.log10(fc), np.log10(frequency_hz), phase))
    start = np.degrees(phase[0])
    margin = 180.0 + (phase_c - 360.0 * round(start / 360.0))
    return float(margin), float(fc)

