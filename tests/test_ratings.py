import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from measure import ratings
from measure.waves import WaveError, printed
from tests import waveforms

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
TIME = 1e-6 * np.linspace(0.0, 1.0, 201) ** 2
LEVELS = {
    "v(vin_die)": 1.8, "v(vss_die)": 0.0, "v(pgnd_die)": 0.0, "v(sw)": 0.9, "v(in)": 0.0,
    "v(xdut.out)": 0.2, "v(xdut.xstage.mid)": 1.8,
    "v(m.xdut.xstage.xn.msky130_fd_pr__nfet_01v8#body)": 0.0, "i(vsupply)": -1e-3,
}
FIGURES = ["rating_margin_v", "margin_nfet_01v8_v", "margin_nfet_g5v0d10v5_v", "margin_pfet_01v8_v",
           "forward_margin_v", "forward_margin_nfet_01v8_v", "forward_margin_nfet_g5v0d10v5_v",
           "forward_margin_pfet_01v8_v", "ground_bounce_mv", "sw_low_v", "sw_high_v"]


@pytest.fixture(autouse=True)
def small_chunks(monkeypatch):
    # chunks shorter than a run, so that the worst is carried from one chunk to the next
    monkeypatch.setattr(ratings, "CHUNK", 64)


def folder(path, *excursions, vin=1.8, without=None):
    """A run folder with the case netlist and deck, and a still run with each excursion (column, point, value)."""
    shutil.copy(os.path.join(CASES, "ratings_cells.spice"), path / "cells.spice")
    shutil.copy(os.path.join(CASES, "ratings_run.sp"), path / "run.sp")
    columns = {"time": TIME.copy()} | {name: np.full(len(TIME), level) for name, level in LEVELS.items()}
    columns["v(vin_die)"][:] = vin
    for name, point, value in excursions:
        columns[name][point] = value
    columns.pop(without, None)
    waveforms.write_raw(path / "ratings.raw", columns)
    return path


def measure(path, **options):
    return ratings.measure(*(str(path / name) for name in ("ratings.raw", "cells.spice", "run.sp")), **options)


def rewrite(path, old, new):
    path.write_bytes(path.read_bytes().replace(old, new))


def test_still_run(tmp_path):
    worst, figures, lines = measure(folder(tmp_path))
    assert list(figures) == FIGURES
    assert figures["rating_margin_v"] == pytest.approx(0.15)
    assert figures["forward_margin_v"] == pytest.approx(0.0, abs=1e-12)
    assert figures["margin_pfet_01v8_v"] == pytest.approx(0.15)
    assert figures["sw_high_v"] == pytest.approx(-0.9)
    assert worst["pfet_01v8"]["gate-source"][:2] == (pytest.approx(1.8), "xdut.xstage.xp")
    assert "MOSFETs judged 6" in lines and "kit resistors left out 1" in lines
    assert not any(" = " in line for line in lines)


@pytest.mark.parametrize("level, expected, margin", [
    (2.1, {"nfet_01v8": 2.1, "nfet_g5v0d10v5": 2.1}, -0.15),
    (-0.4, {"nfet_01v8": 0.4, "nfet_g5v0d10v5": 0.4, "pfet_01v8": 2.2}, -0.25),
])
def test_gate_excursions(tmp_path, level, expected, margin):
    worst, figures, _ = measure(folder(tmp_path, ("v(in)", 50, level)))
    for model, value in expected.items():
        assert worst[model]["gate-source"][0] == pytest.approx(value, abs=1e-9), model
    assert figures["rating_margin_v"] == pytest.approx(margin, abs=1e-9)


@pytest.mark.parametrize("first, second", [(0.2, -0.35), (-0.35, 0.2), (0.35, -0.2), (-0.2, 0.35)])
def test_ground_bounce_takes_the_larger(tmp_path, first, second):
    _, figures, _ = measure(folder(tmp_path, ("v(pgnd_die)", 60, first), ("v(pgnd_die)", 140, second)))
    assert figures["ground_bounce_mv"] == pytest.approx(350.0, abs=1e-6)


@pytest.mark.parametrize("first, second", [(2.3, 2.1), (2.1, 2.3)])
def test_device_quantity_takes_the_larger(tmp_path, first, second):
    worst, _, lines = measure(folder(tmp_path, ("v(in)", 60, first), ("v(in)", 140, second)))
    point = 60 if first > second else 140
    value, device, moment = worst["nfet_01v8"]["gate-source"]
    assert value == pytest.approx(2.3, abs=1e-9) and device == "xdut.xstage.xn" and moment == TIME[point]
    assert f"nfet_01v8 gate-source 2.300 V of 1.95 at xdut.xstage.xn, {1e6 * TIME[point]:.3f} us" in lines


def test_drain_below_source_acts_as_source(tmp_path):
    worst, _, _ = measure(folder(tmp_path, ("v(xdut.out)", 80, -0.25), ("v(in)", 80, 0.1)))
    assert worst["nfet_01v8"]["body forward"][:2] == (pytest.approx(0.25, abs=1e-9), "xdut.xstage.xn")
    assert worst["nfet_01v8"]["gate-source"][:2] == (pytest.approx(0.35, abs=1e-9), "xdut.xstage.xn")


@pytest.mark.parametrize("level, margin", [(-0.7, 0.0), (-0.9, -0.1)])
def test_body_diodes_on_sw(tmp_path, level, margin):
    worst, figures, _ = measure(folder(tmp_path, ("v(sw)", 100, level), vin=1.0))
    assert worst["nfet_01v8"]["body forward"][0] == pytest.approx(0.0, abs=1e-12)
    assert figures["sw_low_v"] == pytest.approx(level, abs=1e-9)
    assert figures["forward_margin_v"] == pytest.approx(margin, abs=1e-9)


@pytest.mark.parametrize("spoil, message", [
    (lambda path: rewrite(path / "ratings.raw", b"Flags: real", b"Flags: complex"), "not real"),
    (lambda path: rewrite(path / "ratings.raw", b"Binary:", b"Values:"), "no line Binary"),
    (lambda path: os.truncate(path / "ratings.raw", os.path.getsize(path / "ratings.raw") - 8), "fewer"),
    (lambda path: rewrite(path / "run.sp", b" chip\n", b" chop\n"), "instantiates chop"),
    (lambda path: rewrite(path / "cells.spice", b"nfet_g5v0d10v5", b"nfet_05v0_nvt"), "nfet_05v0_nvt, which has no rating"),
])
def test_unreadable_runs_fail(tmp_path, spoil, message):
    path = folder(tmp_path)
    spoil(path)
    with pytest.raises(WaveError, match=message):
        measure(path)


def test_missing_node_column_fails(tmp_path):
    with pytest.raises(WaveError, match=r"xdut\.xstage\.xthick's node xdut\.xstage\.mid"):
        measure(folder(tmp_path, without="v(xdut.xstage.mid)"))


def test_time_running_backwards_fails(tmp_path):
    with pytest.raises(WaveError, match="backwards"):
        measure(folder(tmp_path, ("time", 100, 0.0)))


def test_short_run_fails(tmp_path):
    with pytest.raises(WaveError, match="cut short"):
        measure(folder(tmp_path), until=2e-6)


def command(path, *arguments):
    return subprocess.run([sys.executable, "-m", "measure.ratings", *arguments], cwd=ROOT, capture_output=True,
                          text=True, env=os.environ | {"SIGNOFF_DIR": str(path)})


def test_command_deletes_the_raw_unless_kept(tmp_path):
    path = folder(tmp_path)
    kept = command(path, "--keep", "--stop", "1e-6")
    assert kept.returncode == 0 and (path / "ratings.raw").exists()
    done = command(path)
    assert done.returncode == 0 and not (path / "ratings.raw").exists()
    for name in FIGURES:
        printed(done.stdout, name, "ratings")
    lines = done.stdout.splitlines()
    assert all(" = " not in line for line in lines[:-len(FIGURES)])


def test_command_fails_on_a_missing_column(tmp_path):
    result = command(folder(tmp_path, without="v(sw)"))
    assert result.returncode != 0 and "no column v(sw)" in result.stderr
