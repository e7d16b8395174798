"""Crossing table and its failures"""

import math
from pathlib import Path

import numpy as np
import pytest

from wakeref import crossings, macro, ngspice
from wakeref.crossings import Crossing
from wakeref.settle import SettleError

POINT = Crossing("probe", "ss", "low", 0, 1.62)
KEYS = {"tc": ["tc_ppm", "shape_0c_mv", "shape_55c_mv", "shape_110c_mv"], "psrr": ["psrr_10k_db", "psrr_dc_db"],
        "loop": ["loop_db", "pm_deg", "gm_db"], "wake": ["wake_us", "wake_overshoot_mv"], "ramp": ["ramp_us"],
        "iq": ["active_ua", "pd_na"]}


def fake_benches(monkeypatch, folder, failing=None):
    """Benches that give 1.0 for every figure without ngspice, and one that fails."""
    def make(name):
        def measure(crossing, environ, log):
            if name == failing:
                raise ngspice.SimulationError(f"no figure {KEYS[name][0]} in the ngspice output")
            return {key: 1.0 for key in KEYS[name]}
        return measure

    monkeypatch.setattr(crossings, "FOLDER", folder)
    monkeypatch.setattr(crossings, "BENCHES", {name: make(name) for name in KEYS})
    monkeypatch.setattr(crossings, "CROSSINGS", (POINT,))


def fake_deck(monkeypatch, name, points):
    """A deck run that leaves a piecewise-linear wrdata file of its vectors, sampled every 10 ns."""
    def run(bench_name, environ):
        folder = Path(environ["SIGNOFF_DIR"])
        folder.mkdir(parents=True, exist_ok=True)
        if points is not None:
            time = np.arange(6001) * 10e-9
            vectors = [np.interp(time, *zip(*trace)) for trace in points]
            rows = ["".join(f" {t:.12e} {vector[row]:.12e}" for vector in vectors) for row, t in enumerate(time)]
            (folder / f"{name}.txt").write_text("\n".join(rows) + "\n")
        return "", folder
    monkeypatch.setattr(crossings, "deck", run)


def figures_of(measure, crossing, tmp_path):
    return measure(crossing, crossing.environ(measure.__name__) | {"SIGNOFF_DIR": str(tmp_path)}, print)


def test_missing_figure_shows_failed():
    figures = {"probe": {key: 1.0 for keys in KEYS.values() for key in keys}}
    figures["probe"]["gm_db"] = math.nan
    del figures["probe"]["wake_us"]
    del figures["probe"]["shape_55c_mv"]
    row = crossings.table([POINT], figures).splitlines()[-1]
    print(f"crossings: a row with three missing figures reads {row}")
    assert row.count(crossings.FAILED) == 3


def test_shape_cell():
    figures = {"probe": {key: 1.0 for keys in KEYS.values() for key in keys}}
    figures["probe"].update(shape_0c_mv=-0.414, shape_55c_mv=0.316, shape_110c_mv=-0.12)
    row = crossings.table([POINT], figures).splitlines()[-1]
    print(f"crossings: the shape cell of {row}")
    assert "| -0.41 / +0.32 / -0.12 |" in row


# Measurements from known traces

def test_tc_shape(monkeypatch, tmp_path):
    volts = [0.6 + (temp - 27) * 1e-6 for temp in macro.TEMPERATURES]
    volts[macro.TEMPERATURES.index(0)] = 0.59959
    volts[macro.TEMPERATURES.index(55)] = 0.60032
    volts[macro.TEMPERATURES.index(110)] = 0.59988
    monkeypatch.setattr(macro, "measure_tc", lambda environ, log: (17, volts, 12.5))
    figures = figures_of(crossings.measure_tc, POINT, tmp_path)
    print(f"crossings: TC shape {figures}")
    assert figures["tc_ppm"] == 12.5
    assert figures["shape_0c_mv"] == pytest.approx(-0.41, abs=1e-9)
    assert figures["shape_55c_mv"] == pytest.approx(0.32, abs=1e-9)
    assert figures["shape_110c_mv"] == pytest.approx(-0.12, abs=1e-9)


def test_wake_overshoot(monkeypatch, tmp_path):
    # PD falls at 5 us, VREF rises to 0.62 V at 7 us and settles to 0.6 V at 8 us
    fake_deck(monkeypatch, "wake", [[(0, 0.0), (5e-6, 0.0), (7e-6, 0.62), (8e-6, 0.6), (60e-6, 0.6)],
                                    [(0, 1.62), (5e-6, 1.62), (5.01e-6, 0.0), (60e-6, 0.0)]])
    figures = figures_of(crossings.measure_wake, POINT, tmp_path)
    print(f"crossings: a wake-up that rings 20 mV over gives {figures}")
    assert figures["wake_overshoot_mv"] == pytest.approx(20.0, abs=1e-6)
    assert figures["wake_us"] == pytest.approx(7.85 - 5.005, abs=1e-6)


@pytest.mark.parametrize("vdd, start_us", [(1.62, 1.0), (1.98, 1.62 / 1.98)])
def test_ramp_counts_from_1v62(monkeypatch, tmp_path, vdd, start_us):
    # VREF leaves 0 V at 1 us and reaches 0.6 V at 3 us, so it enters the 3 mV band at 2.99 us
    fake_deck(monkeypatch, "ramp", [[(0, 0.0), (1e-6, 0.0), (3e-6, 0.6), (60e-6, 0.6)]])
    crossing = Crossing("probe", "ss", "low", 0, vdd)
    figures = figures_of(crossings.measure_ramp, crossing, tmp_path)
    print(f"crossings: a 1 us ramp to {vdd} V starts in {figures['ramp_us']:.4f} us")
    assert figures["ramp_us"] == pytest.approx(2.99 - start_us, abs=1e-6)


def test_ramp_without_file(monkeypatch, tmp_path):
    fake_deck(monkeypatch, "ramp", None)
    print("crossings: a ramp run that leaves no file is refused")
    with pytest.raises(SettleError, match="cannot read"):
        figures_of(crossings.measure_ramp, POINT, tmp_path)


@pytest.mark.parametrize("line, seconds", [(".param tramp=1u", 1e-6), (".PARAM tramp = 1e-3", 1e-3),
                                           (".param tramp=2m", 2e-3), ("* no ramp", None)])
def test_ramp_seconds(tmp_path, line, seconds):
    path = tmp_path / "ramp.sp"
    path.write_text(f"* Start-up on a supply ramp\n{line}\n.end\n")
    print(f"crossings: {line!r} gives {seconds} s")
    if seconds is None:
        with pytest.raises(ValueError, match="tramp"):
            crossings.ramp_seconds(path)
    else:
        assert crossings.ramp_seconds(path) == pytest.approx(seconds)


def test_ramp_of_another_length(monkeypatch, tmp_path):
    fake_deck(monkeypatch, "ramp", [[(0, 0.0), (1e-6, 0.0), (3e-6, 0.6), (60e-6, 0.6)]])
    monkeypatch.setattr(crossings, "ramp_seconds", lambda: 1e-3)
    print("crossings: a deck that ramps in 1 ms is refused for the 1 us column")
    with pytest.raises(ValueError, match="not 1e-06 s"):
        figures_of(crossings.measure_ramp, POINT, tmp_path)


# Whole runs with stand-in benches


def test_failed_bench_fails_the_run(monkeypatch, capsys, tmp_path):
    fake_benches(monkeypatch, tmp_path, "psrr")
    status = crossings.main([])
    out = capsys.readouterr().out
    print(f"crossings: a failing psrr bench gives status {status}")
    assert status == 1
    assert out.splitlines()[2].count(crossings.FAILED) == 2
    assert "probe, psrr: SimulationError" in out


@pytest.mark.parametrize("failing, cells", [("ramp", 1), ("tc", 2)])
def test_new_columns_fail_the_run(monkeypatch, capsys, tmp_path, failing, cells):
    fake_benches(monkeypatch, tmp_path, failing)
    status = crossings.main([])
    row = capsys.readouterr().out.splitlines()[2]
    print(f"crossings: a failing {failing} bench gives status {status} and {row}")
    assert status == 1
    assert row.count(crossings.FAILED) == cells


def test_every_figure_passes(monkeypatch, tmp_path):
    fake_benches(monkeypatch, tmp_path)
    print("crossings: a full row gives status 0")
    assert crossings.main([]) == 0


def test_process_skews_are_listed():
    names = {crossing.name: crossing for crossing in crossings.CROSSINGS}
    print(f"crossings: {', '.join(names)}")
    assert names["sf_cold_low"] == Crossing("sf_cold_low", "sf", "high", 0, 1.62)
    assert names["sf_hot_high"] == Crossing("sf_hot_high", "sf", "high", 110, 1.98)
    assert names["fs_hot_high"] == Crossing("fs_hot_high", "fs", "low", 110, 1.98)
    assert names["fs_cold_low"] == Crossing("fs_cold_low", "fs", "low", 0, 1.62)
