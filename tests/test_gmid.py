"""gm/ID table checks"""

import math
import os

import numpy as np
import pytest

from wakeref import gmid

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
PFET_LVT = "sky130_fd_pr__pfet_01v8_lvt"
BOLTZMANN_OVER_CHARGE = 8.617333262e-5
# Oxide capacitance in F/um2 of the 4.148 nm gate oxide of the 1.8 V devices
OXIDE_CAPACITANCE = 3.9 * 8.8541878e-12 / 4.148e-9 * 1e-12


def thermal_limit(celsius):
    return 1 / (BOLTZMANN_OVER_CHARGE * (celsius + 273.15))


@pytest.fixture
def offline(monkeypatch, tmp_path):
    """Empty cache and an ngspice replaced by a shell script."""
    monkeypatch.setattr(gmid, "CACHE", tmp_path / "cache")
    folder = tmp_path / "bin"
    folder.mkdir()

    def install(script):
        program = folder / "ngspice"
        program.write_text("#!/bin/sh\n" + script)
        program.chmod(0o755)
        monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")

    return install


def test_unknown_model_is_refused_before_simulation(monkeypatch):
    print("checking nokit_nfet")

    def forbidden(*arguments, **keywords):
        raise AssertionError("ngspice was started")

    monkeypatch.setattr(gmid, "_run", forbidden)
    with pytest.raises(ValueError, match="nokit_nfet"):
        gmid.table("nokit_nfet", 1.0)
    with pytest.raises(ValueError):
        gmid.width_for("nokit_nfet", 1.0, 1e-6, 15)
    with pytest.raises(ValueError):
        gmid.table(NFET, 1.0, corner="nokit")
    with pytest.raises(ValueError):
        gmid.table(NFET, -1.0)


def test_missing_pdk_root(monkeypatch, tmp_path):
    print("checking a missing PDK_ROOT")
    monkeypatch.setattr(gmid, "CACHE", tmp_path)
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RuntimeError, match="PDK_ROOT"):
        gmid.table(NFET, 2.0)


@pytest.mark.parametrize("script, message", [
    ("echo 'Error: simulated failure'\nexit 1\n", "failed"),
    ("exit 0\n", "no sweep"),
    (": > sweep.txt\n", "empty"),
    ("printf 'v-sweep v(g)\\n0.0 nonsense\\n' > sweep.txt\n", "unreadable"),
    ("printf 'v-sweep v(g) i(vd)\\n0.0 0.0\\n' > sweep.txt\n", "columns"),
])
def test_ngspice_failures_raise(offline, script, message):
    print(f"checking that a broken run raises ({message})")
    offline(script)
    with pytest.raises(RuntimeError, match=message):
        gmid.table(NFET, 2.0)


def test_flat_sweep_is_refused(offline, tmp_path):
    print("checking that a sweep of constant values raises")
    names = ["v-sweep", "v(g)", "i(vd)"]
    names += [f"{gmid.inner(NFET)}[{name}]" for name in gmid.QUANTITIES]
    rows = [" ".join(names)]
    for vgs in np.linspace(0, 1.8, gmid.POINTS):
        rows.append(f"{vgs} {vgs} -1e-5 1e-4 1e-6 1e-5 1e-14 1e-15 1e-15 0")
    data = tmp_path / "flat.txt"
    data.write_text("\n".join(rows) + "\n")
    offline(f"cp {data} sweep.txt\n")
    with pytest.raises(RuntimeError, match="does not rise"):
        gmid.table(NFET, 2.0)


def test_second_call_reads_the_cache(monkeypatch):
    first = gmid.table(NFET, 2.0)
    path = gmid.cache_path(NFET, 2.0, "tt", 27.0, 0.6, 0.0, 10.0)
    print(f"checking the cache at {path}")
    assert path.exists()

    def forbidden(*arguments, **keywords):
        raise AssertionError("ngspice was started again")

    monkeypatch.setattr(gmid, "_run", forbidden)
    second = gmid.table(NFET, 2.0, corner="tt", temp=27, vds=0.6)
    for name in gmid.ARRAYS:
        assert np.array_equal(getattr(first, name), getattr(second, name))
    assert second.temp == 27.0 and second.width == 10.0


@pytest.mark.parametrize("model, length", [(NFET, 2.0), (PFET_LVT, 8.0)])
def test_weak_inversion_limit(model, length):
    sheet = gmid.table(model, length)
    peak = sheet.gm_id.max()
    print(f"{model} L={length:g}: peak gm/ID {peak:.2f} /V, limit {thermal_limit(27):.2f} /V")
    assert 15 < peak < thermal_limit(27)


def test_weak_inversion_scales_with_temperature():
    warm = gmid.table(NFET, 2.0).gm_id.max()
    cold = gmid.table(NFET, 2.0, corner="ss").gm_id.max()
    expected = (27 + 273.15) / (0 + 273.15)
    print(f"peak gm/ID {warm:.2f} /V at 27 C, {cold:.2f} /V at 0 C")
    assert cold < thermal_limit(0)
    assert cold / warm == pytest.approx(expected, rel=0.03)


@pytest.mark.parametrize("model, length", [(NFET, 2.0), (PFET_LVT, 8.0), (PFET, 8.0)])
def test_curve_shapes(model, length):
    sheet = gmid.table(model, length)
    print(f"{model} L={length:g}: checking the curve shapes")
    assert np.all(np.diff(sheet.vgs) > 0) and sheet.vgs[0] == 0
    assert sheet.vgs[-1] == pytest.approx(1.8)
    assert np.all(np.diff(sheet.id_w) > 0)
    strong = sheet.vgs >= 1.1
    assert np.all(np.diff(sheet.gm_id[strong]) < 0)
    assert sheet.gm_id[-1] < 0.2 * sheet.gm_id.max()
    for name in gmid.ARRAYS:
        values = getattr(sheet, name)
        assert np.all(np.isfinite(values)) and np.all(values[1:] > 0)


def test_pmos_in_magnitudes():
    sheet = gmid.table(PFET_LVT, 8.0)
    print(f"{PFET_LVT} L=8: ID/W at |VGS| = 1.8 V is {sheet.id_w[-1] * 1e6:.2f} uA/um")
    assert np.all(sheet.id_w > 0) and np.all(sheet.gm_id > 0) and np.all(sheet.gds_id > 0)
    assert 3.5e-6 < sheet.id_w[-1] < 8e-6
    assert gmid.width_for(PFET_LVT, 8.0, 1e-6, 15) > 0


def test_nmos_drive_current():
    sheet = gmid.table(NFET, 0.15)
    drive = sheet.id_w[-1]
    print(f"{NFET} L=0.15: ID/W at VGS = 1.8 V is {drive * 1e6:.1f} uA/um")
    assert 300e-6 < drive < 600e-6


def test_width_scales_with_current():
    single = gmid.width_for(NFET, 2.0, 1e-6, 15)
    double = gmid.width_for(NFET, 2.0, 2e-6, 15)
    print(f"{NFET} L=2 at 15 /V: {single:.3f} um for 1 uA, {double:.3f} um for 2 uA")
    assert double / single == pytest.approx(2, rel=0.01)
    assert 0.75 < single < 1.6


def test_lvt_pmos_needs_less_gate_voltage():
    regular = gmid.vgs_for(PFET, 8.0, 15)
    low = gmid.vgs_for(PFET_LVT, 8.0, 15)
    print(f"|VGS| at 15 /V and L=8: {regular:.3f} V regular, {low:.3f} V lvt")
    assert low < regular - 0.2


@pytest.mark.parametrize("model, length", [(NFET, 2.0), (PFET_LVT, 8.0)])
def test_body_bias_raises_the_gate_voltage(model, length):
    plain = gmid.vgs_for(model, length, 10)
    biased = gmid.vgs_for(model, length, 10, vsb=0.3)
    print(f"{model} L={length:g}: |VGS| at 10 /V is {plain:.3f} V, {biased:.3f} V with |VSB| = 0.3 V")
    assert 0.03 < biased - plain < 0.3


def test_gain_capacitance_and_gm():
    assert gmid.gm_for(1e-6, 15) == pytest.approx(15e-6)
    gain = gmid.intrinsic_gain(NFET, 2.0, 15)
    capacitance = gmid.cgg_for(NFET, 2.0, 4.0, 15)
    print(f"{NFET} L=2 at 15 /V: gm/gds {gain:.0f}, Cgg {capacitance * 1e15:.1f} fF for W=4 um")
    assert 100 < gain < 300

    # Compare the gate capacitance in strong inversion with the oxide capacitance
    sheet = gmid.table(NFET, 2.0)
    ratio = sheet.cgg_w[-1] / (OXIDE_CAPACITANCE * 2.0)
    print(f"Cgg/W at VGS = 1.8 V is {ratio:.2f} of Cox*L")
    assert 0.6 < ratio < 1.1
    assert capacitance == pytest.approx(4.0 * sheet.at("cgg_w", 15))


def test_gm_id_out_of_range_raises():
    sheet = gmid.table(NFET, 2.0)
    start, stop = sheet.branch()
    print(f"{NFET} L=2: branch covers {sheet.gm_id[stop - 1]:.2f} to {sheet.gm_id[start]:.2f} /V")
    with pytest.raises(ValueError, match="above"):
        gmid.vgs_for(NFET, 2.0, sheet.gm_id[start] + 0.1)
    with pytest.raises(ValueError, match="above"):
        gmid.width_for(NFET, 2.0, 1e-6, 45)
    with pytest.raises(ValueError, match="below"):
        gmid.vgs_for(NFET, 2.0, sheet.gm_id[stop - 1] / 2)
    with pytest.raises(ValueError):
        gmid.width_for(NFET, 2.0, 1e-6, math.nan)


def test_command_line(capsys):
    assert gmid.main([NFET, "2"]) == 0
    lines = capsys.readouterr().out.splitlines()
    print(f"command line printed {len(lines)} lines")
    assert len(lines) == 3 + 19
    assert float(lines[-1].split()[0]) == pytest.approx(1.8)
    assert gmid.main(["nokit_nfet", "2"]) == 1
