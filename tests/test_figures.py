import numpy as np
import pytest

from measure import figures, loop, startup, step, trim, trip
from measure.waves import WaveError


def hysteresis(upper, lower, points=2001, top=3e-3):
    """A comparator swept up from 0 to top and back, with known trip currents."""
    rising = np.linspace(0, top, points)
    falling = rising[::-1]
    up_state = (rising >= upper).astype(float)
    down_state = (falling > lower).astype(float)
    return ({"sensed_current": rising, "output_state": up_state}, {"sensed_current": falling, "output_state": down_state})


@pytest.mark.parametrize("upper, lower", [(2.2e-3, 0.45e-3), (1.1e-3, 0.8e-3)])
def test_trip_points_known(upper, lower):
    up, down = hysteresis(upper, lower)
    high, low = figures.trip_points(up["sensed_current"], up["output_state"], down["sensed_current"], down["output_state"], 0.5)
    assert high == pytest.approx(upper, abs=3e-6)
    assert low == pytest.approx(lower, abs=3e-6)


def joined(up, down):
    return (np.concatenate([up["sensed_current"], down["sensed_current"]]),
            np.concatenate([up["output_state"], down["output_state"]]))


def test_trip_ratios_each_range():
    current, state = joined(*hysteresis(2.2e-3, 0.45e-3))
    high_ratio, low_ratio, _, _ = trip.trip_ratios(current, state, 0)
    assert high_ratio == pytest.approx(1.1, abs=0.005)
    assert low_ratio == pytest.approx(0.9, abs=0.01)
    high_ratio, low_ratio, _, _ = trip.trip_ratios(current, state, 1)
    assert high_ratio == pytest.approx(2.2, abs=0.01)
    assert low_ratio == pytest.approx(1.8, abs=0.02)


def test_trip_stuck_output_fails():
    up, down = hysteresis(2e-3, 0.5e-3)
    down["output_state"] = np.zeros_like(down["output_state"])
    with pytest.raises(WaveError):
        trip.trip_ratios(*joined(up, down), 0)


def test_trip_chatter_fails():
    up, down = hysteresis(2e-3, 0.5e-3)
    up["output_state"][1400:1410:2] = 0.0
    with pytest.raises(WaveError, match="one rise"):
        trip.trip_ratios(*joined(up, down), 0)


def two_pole(frequency, dc_gain=1000.0, first=25e3, second=40e6):
    s = 1j * frequency
    return dc_gain / ((1 + s / first) * (1 + s / second))


def test_phase_margin_two_poles():
    frequency = np.logspace(3, 10, 4000)
    margin, crossover = figures.phase_margin(frequency, two_pole(frequency))
    # crossover where |T| = 1 and the margin 180 - atan(fc/f1) - atan(fc/f2), worked out in closed form
    fc = crossover
    assert abs(two_pole(np.array([fc]))[0]) == pytest.approx(1.0, rel=0.01)
    expected = 180 - np.degrees(np.arctan(fc / 25e3) + np.arctan(fc / 40e6))
    assert margin == pytest.approx(expected, abs=0.5)
    assert 40 < margin < 70


def test_phase_margin_order_of_poles():
    frequency = np.logspace(3, 10, 4000)
    near, _ = figures.phase_margin(frequency, two_pole(frequency, second=20e6))
    far, _ = figures.phase_margin(frequency, two_pole(frequency, second=80e6))
    assert far > near + 10


def test_phase_margin_needs_crossover():
    frequency = np.logspace(3, 6, 100)
    with pytest.raises(WaveError):
        figures.phase_margin(frequency, 0.5 * np.ones_like(frequency))


def test_loop_file(tmp_path):
    from tests.waveforms import write
    frequency = np.logspace(3, 10, 2000)
    gain = two_pole(frequency)
    write(tmp_path / "loop.txt", {"frequency": frequency, "loop_real": gain.real, "loop_imag": gain.imag})
    margin, crossover = loop.loop_figures(str(tmp_path / "loop.txt"))
    dense = np.logspace(7, 8, 20001)
    expected = dense[np.argmin(np.abs(np.abs(two_pole(dense)) - 1))]
    assert crossover == pytest.approx(expected, rel=0.01)
    assert 40 < margin < 70


def test_deviation_both_signs():
    time = np.linspace(0, 4e-6, 4001)
    vout = np.full_like(time, 1.1)
    vout[(time > 1e-6) & (time < 1.2e-6)] = 1.04
    vout[(time > 3e-6) & (time < 3.1e-6)] = 1.19
    waves = {"scale": time, "output": vout}
    up, down = step.deviations(waves, 1e-6, 3e-6, 0.5e-6, 4e-6)
    assert up == pytest.approx(0.06, abs=1e-6)
    assert down == pytest.approx(0.09, abs=1e-6)


def rest_waves(stop=8e-6):
    """The step run at zero load after the step back: a 30 mV dip at 5.2 us, then a 4.2 mV peak-to-peak ring."""
    time = np.arange(0.0, stop + 0.25e-9, 0.5e-9)
    vout = 1.1 + 2.1e-3 * np.sin(2 * np.pi * 12.4e6 * time)
    vout[(time > 5.1e-6) & (time < 5.3e-6)] -= 0.03
    return {"time": time, "output": vout}


def test_rest_peak_to_peak_known(tmp_path):
    from tests.waveforms import write
    write(tmp_path / "waves.txt", rest_waves())
    result = step.measure(str(tmp_path / "waves.txt"), 1e-6, 5e-6, 6e-6, 8e-6, 0.5e-6)
    assert result["rest_pp_mv"] == pytest.approx(4.2, abs=0.05)
    assert result["dev_down_mv"] == pytest.approx(32.1, abs=0.1)


def test_rest_garbled_fails(tmp_path):
    from tests.waveforms import write
    path = tmp_path / "waves.txt"
    write(path, rest_waves())
    lines = path.read_text().split("\n")
    lines[14000] = lines[14000].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(WaveError, match="not numeric"):
        step.measure(str(path), 1e-6, 5e-6, 6e-6, 8e-6, 0.5e-6)


def test_rest_missing_or_short_fails(tmp_path):
    from tests.waveforms import write
    with pytest.raises(WaveError, match="missing"):
        step.measure(str(tmp_path / "waves.txt"), 1e-6, 5e-6, 6e-6, 8e-6, 0.5e-6)
    write(tmp_path / "waves.txt", rest_waves(stop=7e-6))
    with pytest.raises(WaveError, match="cut short"):
        step.measure(str(tmp_path / "waves.txt"), 1e-6, 5e-6, 6e-6, 8e-6, 0.5e-6)


def test_peak_to_peak_between_needs_samples():
    time = np.linspace(0, 8e-6, 81)
    with pytest.raises(WaveError):
        figures.peak_to_peak_between(time, np.ones_like(time), 6.01e-6, 6.05e-6)


def test_settle_time_known():
    time = np.linspace(0, 10e-6, 10001)
    vout = np.where(time < 1e-6, 0.0, 1.1 * (1 - np.exp(-(time - 1e-6) / 1e-6)))
    settle = figures.settle_time(time, vout, 1.1, 0.02, 1e-6, 0.1e-6)
    # 2% of a first-order rise is reached after ln(50) time constants, plus half the mean's span
    assert settle == pytest.approx(np.log(50) * 1e-6 + 0.05e-6, rel=0.03)


def test_settle_never_fails():
    time = np.linspace(0, 10e-6, 10001)
    vout = np.full_like(time, 1.0)
    with pytest.raises(WaveError):
        figures.settle_time(time, vout, 1.1, 0.02, 1e-6, 0.1e-6)


@pytest.mark.parametrize("reading, code", [(1.1, 8), (1.1 * 0.99, 10), (1.1 * 1.015, 5), (0.9, 15), (1.3, 0)])
def test_trim_code(reading, code):
    assert trim.code_for(reading) == code


def start_waves(ready_at, switch_times):
    time = np.linspace(0, 10e-6, 20001)
    en = np.where(time < 1e-6, 0.0, 1.8)
    ready = np.where(time < ready_at, 0.0, 1.8)
    pg = np.full_like(time, 1.8)
    for moment in switch_times:
        pg[(time > moment) & (time < moment + 50e-9)] = 0.0
    vout = np.where(time < 1e-6, 0.0, 1.1 * (1 - np.exp(-(time - 1e-6) / 0.5e-6)))
    return {"scale": time, "output": vout, "v(en)": en, "v(xdut.ready)": ready, "v(xdut.pg)": pg, "v(xdut.active)": en,
            "v(xdut.reference)": np.where(time < ready_at, 0.0, 0.6)}


def test_start_up_waits_for_ready():
    settle, ready, early, _ = startup.start_up(start_waves(1.8e-6, [2e-6, 2.5e-6]), 1.1, 0.02, 0.1e-6)
    assert ready == pytest.approx(0.8e-6, abs=1e-9)
    assert early == 0
    assert settle == pytest.approx(np.log(50) * 0.5e-6 + 0.05e-6, rel=0.05)


def test_start_up_counts_switching_before_ready():
    _, _, early, _ = startup.start_up(start_waves(3e-6, [1.5e-6, 2e-6, 4e-6]), 1.1, 0.02, 0.1e-6)
    assert early == 2


def test_start_up_without_ready_fails():
    waves = start_waves(20e-6, [])
    with pytest.raises(WaveError, match="ready"):
        startup.start_up(waves, 1.1, 0.02, 0.1e-6)


def test_loop_worst_margin_either_order(tmp_path, monkeypatch, capsys):
    from tests.waveforms import write
    frequency = np.logspace(3, 10, 2000)
    for name, second in (("near.txt", 20e6), ("far.txt", 80e6)):
        gain = two_pole(frequency, second=second)
        write(tmp_path / name, {"frequency": frequency, "loop_real": gain.real, "loop_imag": gain.imag})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    results = []
    for order in (["near.txt", "far.txt"], ["far.txt", "near.txt"]):
        monkeypatch.setattr("sys.argv", ["loop"] + order)
        loop.main()
        lines = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
        results.append(float(lines["pm_deg"]))
        assert float(lines["pm_deg"]) == pytest.approx(float(lines["pm_near_deg"]))
    assert results[0] == results[1]
