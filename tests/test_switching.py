import numpy as np
import pytest

from measure import switching
from measure.waves import WaveError
from tests import waveforms


def run(tmp_path, **settings):
    time, columns, expected = waveforms.buck(**settings)
    path = tmp_path / "waves.txt"
    waveforms.write(path, {"time": time, **columns})
    return switching.measure(str(path), 5e-6, 8e-6, 0), expected


@pytest.mark.parametrize("settings", [{}, {"frequency": 8e6, "ripple": 0.004, "delay_high": 3e-9, "delay_low": 9e-9, "supply": 13e-3},
                                      {"delay_high": -5e-9, "delay_low": -2e-9}])
def test_known_answers(tmp_path, settings):
    result, expected = run(tmp_path, **settings)
    # the square wave's edge falls between two samples, so a delay reads up to half a step off
    tolerance = {"delay_high_ns": {"abs": 0.3}, "delay_low_ns": {"abs": 0.3},
                 "linear_peak_ma": {"abs": 0.02}, "linear_valley_ma": {"abs": 0.02}}
    for name, value in expected.items():
        assert result[name] == pytest.approx(value, **tolerance.get(name, {"rel": 0.02})), name


def test_half_frequency_is_seen(tmp_path):
    slow, _ = run(tmp_path, frequency=2.5e6)
    assert slow["fsw_mhz"] == pytest.approx(2.5, rel=0.02)


def test_delay_edges_not_swapped(tmp_path):
    result, _ = run(tmp_path, delay_high=12e-9, delay_low=2e-9)
    assert result["delay_high_ns"] > 5 > result["delay_low_ns"] > 0
    result, _ = run(tmp_path, delay_high=2e-9, delay_low=12e-9)
    assert result["delay_low_ns"] > 5 > result["delay_high_ns"] > 0


def test_range_setting(monkeypatch):
    monkeypatch.setenv("SIGNOFF_RANGE_SEL", "1")
    assert switching.range_setting() == 1
    monkeypatch.setenv("SIGNOFF_RANGE_SEL", "2")
    with pytest.raises(WaveError):
        switching.range_setting()
    monkeypatch.delenv("SIGNOFF_RANGE_SEL")
    with pytest.raises(WaveError):
        switching.range_setting()


def test_truncated_file_fails(tmp_path):
    time, columns, _ = waveforms.buck(stop=6e-6)
    path = tmp_path / "waves.txt"
    waveforms.write(path, {"time": time, **columns})
    with pytest.raises(WaveError, match="cut short"):
        switching.measure(str(path), 5e-6, 8e-6, 0)


def test_no_switching_fails(tmp_path):
    time, columns, _ = waveforms.buck()
    columns["v(sw)"] = np.zeros_like(time)
    path = tmp_path / "waves.txt"
    waveforms.write(path, {"time": time, **columns})
    with pytest.raises(WaveError, match="rising edges"):
        switching.measure(str(path), 5e-6, 8e-6, 0)


@pytest.mark.parametrize("rise, fall", [(6e-9, 2.5e-9), (2.5e-9, 6e-9)])
def test_driver_delays(tmp_path, rise, fall):
    time, columns, _ = waveforms.buck()
    sw = columns["v(sw)"]
    # the comparator leads each edge of sw by the driver's delay of that edge
    columns["v(xdut.cmp)"] = np.interp(time + np.where(sw > 0.9, fall, rise), time, sw)
    path = tmp_path / "waves.txt"
    waveforms.write(path, {"time": time, **columns})
    result = switching.measure(str(path), 5e-6, 8e-6, 0, driver=True)
    assert result["driver_rise_ns"] == pytest.approx(1e9 * rise, abs=0.3)
    assert result["driver_fall_ns"] == pytest.approx(1e9 * fall, abs=0.3)


def test_driver_delay_needs_the_comparator(tmp_path):
    time, columns, _ = waveforms.buck()
    path = tmp_path / "waves.txt"
    waveforms.write(path, {"time": time, **columns})
    with pytest.raises(WaveError, match="no column v\\(xdut.cmp\\)"):
        switching.measure(str(path), 5e-6, 8e-6, 0, driver=True)
