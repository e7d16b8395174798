"""Model fit and comparison tests"""

import math

import numpy as np
import pytest

from wakeref import model
from wakeref.model import ModelError

TEMPS = np.array(model.FIT_TEMPS)
NOMINAL = model.Parameters(
    vg0=1.12, vbe0=0.70, xti=4.0, nf=1.01, i0=2e-6, dvbe0=54e-3, dvbe1=180e-6, dvbe2=0.0,
    r1=25e3, r1tc1=5e-4, r1tc2=1e-6, r2=280e3, r2tc1=5e-4, r2tc2=1e-6, r3=280e3, r3tc1=4e-4, r3tc2=1e-6,
    ratio=0.5, tap16=0.94, tapstep=4e-3)


def made_up_vbe(vg0, vbe0, xti, temps=TEMPS):
    ratio = (temps + model.CELSIUS) / (model.TNOM + model.CELSIUS)
    return vg0 - (vg0 - vbe0) * ratio - xti * model.thermal_voltage(temps) * np.log(ratio)


# Known answers

def test_vbe_fit():
    vbe = made_up_vbe(1.15, 0.68, 3.5)
    vg0, vbe0, xti = model.fit_vbe(TEMPS, vbe)
    print(f"model: VBE fit gives vg0 {vg0:.6f}, vbe0 {vbe0:.6f}, xti {xti:.4f}")
    assert (vg0, vbe0, xti) == pytest.approx((1.15, 0.68, 3.5), rel=1e-6)


def test_vbe_fit_sees_the_curvature():
    flat = model.fit_vbe(TEMPS, made_up_vbe(1.15, 0.68, 0.0))
    bent = model.fit_vbe(TEMPS, made_up_vbe(1.15, 0.68, 7.0))
    print(f"model: xti {flat[2]:.4f} for a straight VBE, {bent[2]:.4f} for a bent one")
    assert flat[2] == pytest.approx(0.0, abs=1e-6)
    assert bent[2] == pytest.approx(7.0, rel=1e-6)


def test_emission_fit():
    low = made_up_vbe(1.15, 0.68, 3.5)
    high = low + 1.02 * model.thermal_voltage(TEMPS) * math.log(2)
    nf = model.fit_emission(TEMPS, low, high)
    print(f"model: emission coefficient {nf:.6f}")
    assert nf == pytest.approx(1.02, rel=1e-9)


def test_emission_refuses_swapped_currents():
    low = made_up_vbe(1.15, 0.68, 3.5)
    high = low + model.thermal_voltage(TEMPS) * math.log(2)
    with pytest.raises(ModelError, match="does not rise"):
        model.fit_emission(TEMPS, high, low)


@pytest.mark.parametrize("tc1", [5e-4, -5e-4])
def test_relative_fit(tc1):
    dt = TEMPS - model.TNOM
    values = 25e3 * (1 + tc1 * dt + 1.2e-6 * dt ** 2)
    r0, fitted1, fitted2 = model.fit_relative(TEMPS, values)
    print(f"model: R0 {r0:.3f}, tc1 {fitted1:.4g}, tc2 {fitted2:.4g}")
    assert r0 == pytest.approx(25e3, rel=1e-9)
    assert fitted1 == pytest.approx(tc1, rel=1e-6)
    assert fitted2 == pytest.approx(1.2e-6, rel=1e-6)


def test_taps_fit():
    codes = np.arange(32)
    taps = 0.94 + 4e-3 * (codes - 16)
    taps[31] += 1e-5
    tap16, step, worst = model.fit_taps(codes, taps)
    print(f"model: tap16 {tap16:.6f}, step {step:.6g}, worst {worst:.3g}")
    assert tap16 == pytest.approx(0.94, abs=1e-6)
    assert step == pytest.approx(4e-3, rel=1e-3)
    assert worst == pytest.approx(1e-5, rel=0.2)


def test_taps_refuse_a_falling_ladder():
    codes = np.arange(32)
    with pytest.raises(ModelError, match="not a working ladder"):
        model.fit_taps(codes, 0.94 - 4e-3 * (codes - 16))


def two_pole(time, t0, delay, tau, out):
    x = np.clip(time - t0 - delay, 0, None)
    return 0.6 * (1 - (tau * np.exp(-x / tau) - out * np.exp(-x / out)) / (tau - out))


def test_settling_fit():
    time = np.linspace(0, 60e-6, 6001)
    rout = 262e3
    vref = two_pole(time, 5e-6, 2.3e-6, 0.25e-6, rout * model.LOAD)
    delay, tau = model.fit_settling(time, vref, 5e-6, rout)
    print(f"model: delay {delay * 1e6:.3f} us, tau {tau * 1e6:.3f} us")
    assert delay == pytest.approx(2.3e-6, rel=0.05)
    assert tau == pytest.approx(0.25e-6, rel=0.05)


# Worst picks in both orders

@pytest.mark.parametrize("modelled, index", [([0.6001, 0.6005], 1), ([0.6005, 0.6001], 0)])
def test_largest_difference(modelled, index):
    gap, found = model.largest_difference(modelled, [0.6, 0.6])
    print(f"model: largest difference {gap * 1e3:.3f} mV at point {found}")
    assert found == index
    assert gap == pytest.approx(0.5e-3, rel=1e-6)


def test_largest_difference_counts_a_model_below():
    gap, found = model.largest_difference([0.6, 0.5990], [0.6002, 0.6])
    assert found == 1
    assert gap == pytest.approx(1e-3, rel=1e-6)


# The model's equations

def test_equations_at_tnom():
    vref, ie, vbe, branch = model.evaluate(NOMINAL, [model.TNOM])
    expected_ie = 54e-3 / 25e3
    expected_vbe = 0.70 + 1.01 * model.thermal_voltage(model.TNOM) * math.log(expected_ie / 2e-6)
    expected = 0.5 * (expected_ie + expected_vbe / 280e3) * 280e3 * 0.94
    print(f"model: VREF {vref[0]:.6f} V at {model.TNOM:g} C, hand value {expected:.6f} V")
    assert ie[0] == pytest.approx(expected_ie, rel=1e-12)
    assert vbe[0] == pytest.approx(expected_vbe, rel=1e-12)
    assert vref[0] == pytest.approx(expected, rel=1e-12)


def test_code_and_offset_move_vref_the_right_way():
    base = model.evaluate(NOMINAL, [model.TNOM])[0][0]
    up = model.evaluate(NOMINAL, [model.TNOM], code=17)[0][0]
    offset = model.evaluate(model.replace(NOMINAL, vos=1e-3), [model.TNOM])[0][0]
    print(f"model: code 17 adds {(up - base) * 1e3:.3f} mV, 1 mV of offset adds {(offset - base) * 1e3:.3f} mV")
    assert up / base - 1 == pytest.approx(4e-3 / 0.94, rel=1e-9)
    assert offset > base


# Missing and garbled block results

def test_columns_refuse_a_missing_file(tmp_path):
    with pytest.raises(ModelError, match="cannot read"):
        model.columns(tmp_path / "pnp.txt", model.PNP_COLUMNS)


def test_columns_refuse_garbled_numbers(tmp_path):
    path = tmp_path / "mirror_temp.txt"
    path.write_text("\n".join(f"{t} 2.3e-06 {t} 0.7 {t} x0.8" for t in range(5)) + "\n")
    with pytest.raises(ModelError):
        model.columns(path, ("i_top", "a", "g"))


def test_columns_refuse_a_missing_vector(tmp_path):
    path = tmp_path / "mirror_temp.txt"
    path.write_text("\n".join(f"{t} 2.3e-06 {t} 0.7" for t in range(5)) + "\n")
    with pytest.raises(ModelError, match="2 vectors where 3"):
        model.columns(path, ("i_top", "a", "g"))


@pytest.mark.parametrize("values", [[0.7, float("nan"), 0.68, 0.67], [0.7, 0.69], "garbled"])
def test_fits_refuse_bad_series(values):
    with pytest.raises(ModelError):
        model.fit_vbe(TEMPS[:len(values)] if isinstance(values, list) else TEMPS, values)


# The compiled model against its equations

def test_compiled_model_follows_its_equations(tmp_path):
    library = model.compile_model(tmp_path)
    temps = (0, 27, 110)
    for code in (3, 16, 29):
        simulated = model.model_sweep(NOMINAL, code, temps, tmp_path, library, name=f"check_{code}")
        expected = model.evaluate(NOMINAL, temps, code=code)[0]
        print(f"model: code {code}, compiled {np.round(simulated, 6)}, equations {np.round(expected, 6)}")
        assert simulated == pytest.approx(expected, abs=2e-6)
