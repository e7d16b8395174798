"""Crossing table and its failures"""

import math

from wakeref import crossings, ngspice
from wakeref.crossings import Crossing

POINT = Crossing("probe", "ss", "low", 0, 1.62)
KEYS = {"tc": ["tc_ppm"], "psrr": ["psrr_10k_db", "psrr_dc_db"], "loop": ["loop_db", "pm_deg", "gm_db"],
        "wake": ["wake_us"], "iq": ["active_ua", "pd_na"]}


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


def test_missing_figure_shows_failed():
    figures = {"probe": {key: 1.0 for keys in KEYS.values() for key in keys}}
    figures["probe"]["gm_db"] = math.nan
    del figures["probe"]["wake_us"]
    row = crossings.table([POINT], figures).splitlines()[-1]
    print(f"crossings: a row with two missing figures reads {row}")
    assert row.count(crossings.FAILED) == 2


def test_failed_bench_fails_the_run(monkeypatch, capsys, tmp_path):
    fake_benches(monkeypatch, tmp_path, "psrr")
    status = crossings.main([])
    out = capsys.readouterr().out
    print(f"crossings: a failing psrr bench gives status {status}")
    assert status == 1
    assert out.splitlines()[2].count(crossings.FAILED) == 2
    assert "probe, psrr: SimulationError" in out


def test_every_figure_passes(monkeypatch, tmp_path):
    fake_benches(monkeypatch, tmp_path)
    print("crossings: a full row gives status 0")
    assert crossings.main([]) == 0
