import numpy as np
import pytest

from measure import startup
from measure.waves import WaveError
from tests.waveforms import enables, write

TARGET = 1.1
BAND = 0.02
AVERAGE = 0.1e-6


def waves(time, columns):
    return {"scale": time, **columns}


def settle_after(overshoot, decay, ramp=1e-6):
    """Settling of target plus a decaying overshoot, as a trailing mean of span AVERAGE sees it."""
    excess = overshoot * decay * (np.exp(AVERAGE / decay) - 1) / AVERAGE
    return ramp + decay * np.log(excess / (BAND * TARGET))


def test_one_rise_known_overshoot():
    time, columns = enables([1e-6], [0.2], [0.5e-6])
    settle, ready, early, peak = startup.start_up(waves(time, columns), TARGET, BAND, AVERAGE)
    assert peak == pytest.approx(0.2, abs=1e-3)
    assert settle == pytest.approx(settle_after(0.2, 0.5e-6), rel=0.02)
    assert ready == pytest.approx(0.5e-6, abs=2e-9)
    assert early == 0


@pytest.mark.parametrize("overshoots", [(0.3, 0.05), (0.05, 0.3)])
def test_two_rises_take_the_last(overshoots):
    time, columns = enables([1e-6, 6e-6], overshoots, [0.5e-6, 0.5e-6])
    _, _, _, peak = startup.start_up(waves(time, columns), TARGET, BAND, AVERAGE)
    assert peak == pytest.approx(overshoots[1], abs=1e-3)


def test_toggled_twice_settles_from_the_last_rise():
    time, columns = enables([1e-6, 4.5e-6, 8e-6], [0.3, 0.3, 0.1], [1e-6, 1e-6, 0.3e-6], stop=14e-6)
    settle, ready, _, peak = startup.start_up(waves(time, columns), TARGET, BAND, AVERAGE)
    assert peak == pytest.approx(0.1, abs=1e-3)
    assert settle == pytest.approx(settle_after(0.1, 0.3e-6), rel=0.02)
    assert ready == pytest.approx(0.5e-6, abs=2e-9)


def test_negative_peak_kept():
    time, columns = enables([1e-6], [0.0], [0.5e-6])
    columns["output"] = np.minimum(columns["output"], TARGET - 0.01)
    _, _, _, peak = startup.start_up(waves(time, columns), TARGET, BAND, AVERAGE)
    assert peak == pytest.approx(-0.01, abs=1e-4)


def test_en_never_rises_fails():
    time, columns = enables([1e-6], [0.1], [0.5e-6])
    columns["v(en)"] = np.zeros_like(time)
    columns["v(en)"][0] = 1.8
    with pytest.raises(WaveError, match="never rises"):
        startup.start_up(waves(time, columns), TARGET, BAND, AVERAGE)


def test_reenable_before_shutdown_fails():
    time, columns = enables([1e-6, 6e-6], [0.1, 0.1], [0.5e-6, 0.5e-6], active_after=3e-6)
    with pytest.raises(WaveError, match="active stays high"):
        startup.start_up(waves(time, columns), TARGET, BAND, AVERAGE)


def test_reference_not_reset_fails():
    time, columns = enables([1e-6, 6e-6], [0.1, 0.1], [0.5e-6, 0.5e-6])
    columns["v(xdut.reference)"] = np.maximum(columns["v(xdut.reference)"], 0.3)
    with pytest.raises(WaveError, match="not reset"):
        startup.start_up(waves(time, columns), TARGET, BAND, AVERAGE)


def run_main(tmp_path, monkeypatch, columns, time):
    write(tmp_path / "waves.txt", {"time": time, **columns})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr("sys.argv", ["startup", "--stop", "10e-6", "--average", str(AVERAGE)])
    startup.main()


def test_main_prints_the_peak(tmp_path, monkeypatch, capsys):
    time, columns = enables([1e-6, 6e-6], [0.3, 0.08], [0.5e-6, 0.5e-6], stop=10e-6, step=5e-9)
    run_main(tmp_path, monkeypatch, columns, time)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["peak_mv"]) == pytest.approx(80, abs=1.5)


def test_missing_column_fails(tmp_path, monkeypatch):
    time, columns = enables([1e-6], [0.1], [0.5e-6], stop=10e-6, step=5e-9)
    del columns["v(xdut.active)"]
    with pytest.raises(WaveError, match="no column"):
        run_main(tmp_path, monkeypatch, columns, time)
