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
        "loop": ["loop_db", "pm_deg", "gm_db"], "wake": ["wake_us", "wake_overshoot_mv"], "ramp": ["ramp_us", "ramp_overshoot_mv"],
        "step": ["step_mv"], "iq": ["active_ua", "pd_na"]}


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


def fake_samples(monkeypatch, folder, psrr_10k, failing_seed=None):
    """Mismatch benches whose PSRR at 10 kHz is psrr_10k[seed - 1], and one sample whose loop run fails."""
    def psrr(crossing, environ, log):
        return {"psrr_10k_db": psrr_10k[int(environ["SEED"]) - 1], "psrr_dc_db": 60.0}

    def loop(crossing, environ, log):
        if int(environ["SEED"]) == failing_seed:
            raise ngspice.SimulationError("no figure pm_deg in the ngspice output")
        return {"loop_db": 60.0, "pm_deg": 80.0, "gm_db": 12.0}

    monkeypatch.setattr(crossings, "FOLDER", folder)
    monkeypatch.setattr(crossings, "BENCHES", {"psrr": psrr, "loop": loop})
    monkeypatch.setattr(crossings, "CROSSINGS", (POINT,))
    monkeypatch.setattr(crossings, "SAMPLES", tuple(range(1, len(psrr_10k) + 1)))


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


@pytest.mark.parametrize("key, value, text", [
    ("step_mv", 9.0, "supply step 9.00 over 8"), ("step_mv", 8.0, None), ("gm_db", 9.5, "GM 9.50 under 10"),
    ("ramp_overshoot_mv", 3.5, "ramp overshoot 3.50 over 3"), ("psrr_dc_db", 54.0, "PSRR DC 54.00 under 55"),
    ("pd_na", math.nan, "PD unknown")])
def test_nominal_targets(key, value, text):
    figures = {"tc_ppm": 20.0, "psrr_10k_db": 50.0, "psrr_dc_db": 60.0, "gm_db": 12.0, "pm_deg": 80.0, "wake_us": 2.0,
               "wake_overshoot_mv": 0.0, "ramp_us": 2.0, "ramp_overshoot_mv": 0.0, "step_mv": 3.0, "pd_na": 2.0}
    figures[key] = value
    result = crossings.missed_targets(figures)
    print(f"crossings: {key} at {value} gives {result}")
    assert result == (f"missed: {text}" if text else "met")


def test_targets_of_columns_not_shown():
    columns = tuple(column for column in crossings.COLUMNS if "tc_ppm" not in column[0])
    print("crossings: without the TC column, a TC over target is not judged")
    assert crossings.missed_targets({"tc_ppm": 99.0}, columns).count("unknown") == 10
    assert "TC" not in crossings.missed_targets({"tc_ppm": 99.0}, columns)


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


@pytest.mark.parametrize("failing, cells", [("ramp", 2), ("tc", 2)])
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


# Mismatch pass

@pytest.mark.parametrize("values, least", [((44.0, 41.5, 47.0), (41.5, 2)), ((41.5, 44.0, 47.0), (41.5, 1)),
                                            ((47.0, 44.0, 41.5), (41.5, 3))])
def test_worst_sample_in_any_order(values, least):
    samples = {seed: {"psrr_10k_db": value} for seed, value in enumerate(values, 1)}
    print(f"crossings: the worst of {values} is {crossings.worst(samples, 'psrr_10k_db')}")
    assert crossings.worst(samples, "psrr_10k_db") == least


@pytest.mark.parametrize("missing", [None, math.nan, "absent"])
def test_worst_refuses_a_missing_sample(missing):
    samples = {1: {"gm_db": 12.0}, 2: {"gm_db": 11.0}, 3: {}}
    if missing != "absent":
        samples[3]["gm_db"] = missing
    print(f"crossings: a sample with gm_db {missing} leaves no worst figure")
    assert crossings.worst(samples, "gm_db") is None


def test_mismatch_table_marks_a_missed_target(monkeypatch, capsys, tmp_path):
    fake_samples(monkeypatch, tmp_path, [45.0, 39.5, 42.0, 44.0])
    status = crossings.main(["--mismatch", "--workers", "2"])
    row = capsys.readouterr().out.splitlines()[2]
    print(f"crossings: samples at 45, 39.5, 42 and 44 dB give {row}")
    assert status == 0
    assert row.startswith("| probe | 39.50 (2) | 2 | 1 | 60.00 (1) | 0 |")
    assert row.endswith("| missed: PSRR 10 kHz (dB) 39.50 under 43 |")


def test_mismatch_table_meets_targets(monkeypatch, capsys, tmp_path):
    fake_samples(monkeypatch, tmp_path, [45.0, 43.5])
    assert crossings.main(["--mismatch"]) == 0
    row = capsys.readouterr().out.splitlines()[2]
    print(f"crossings: two samples over every target give {row}")
    assert row.endswith("| met |")


def test_mismatch_sample_that_fails(monkeypatch, capsys, tmp_path):
    fake_samples(monkeypatch, tmp_path, [45.0, 44.0, 46.0], failing_seed=2)
    status = crossings.main(["--mismatch"])
    out = capsys.readouterr().out
    print(f"crossings: a loop run that fails in sample 2 gives status {status}")
    assert status == 1
    assert out.splitlines()[2].count(crossings.FAILED) == 5
    assert "probe sample 2, loop: SimulationError" in out


def test_mismatch_seeds_reach_the_deck():
    environ = POINT.environ("psrr", 17)
    print(f"crossings: sample 17 runs with {environ}")
    assert environ["SEED"] == "17"
    assert environ["SIGNOFF_DIR"].endswith("psrr_sample_17")
    assert "SEED" not in POINT.environ("psrr")


def test_step_figure(monkeypatch, tmp_path):
    monkeypatch.setattr(crossings, "deck", lambda name, environ: ("rise_mv = 2.1\nfall_mv = 3.4\nstep_mv = 3.4\n", tmp_path))
    figures = figures_of(crossings.measure_step, POINT, tmp_path)
    print(f"crossings: a step bench that prints 3.4 mV gives {figures}")
    assert figures == {"step_mv": 3.4}
