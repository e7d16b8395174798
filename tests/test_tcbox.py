"""Box temperature coefficient tests"""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from wakeref import ngspice, tcbox
from wakeref.tcbox import TcError

ROOT = Path(__file__).resolve().parents[1]
TEMPS = np.arange(0, 111, 5.0)
SWEEP = np.append(TEMPS, 27.0)


def command(*args):
    return subprocess.run([sys.executable, "-m", "wakeref.tcbox", *args], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


# Known answers

@pytest.mark.parametrize("slope", [50e-6, -50e-6])
def test_linear(slope):
    volts = 0.6 * (1 + slope * (SWEEP - 27))
    tc = tcbox.tc_ppm(SWEEP, volts)
    print(f"tcbox: linear slope {slope * 1e6:+.0f} ppm/C reads {tc:.3f} ppm/C")
    assert tc == pytest.approx(50.0, rel=1e-9)


def test_reference_is_v27():
    volts = 0.5 * (1 + 50e-6 * (SWEEP - 27))
    tc = tcbox.tc_ppm(SWEEP, volts)
    print(f"tcbox: a 0.5 V reference reads {tc:.3f} ppm/C")
    assert tc == pytest.approx(50.0, rel=1e-9)


def test_curved():
    volts = 0.6 + 0.001568 - 2e-6 * (SWEEP - 55) ** 2
    tc = tcbox.tc_ppm(SWEEP, volts)
    expected = 2e-6 * 55**2 / (0.6 * 110) * 1e6
    print(f"tcbox: parabola peaking at 55 C reads {tc:.3f} ppm/C, expected {expected:.3f}")
    assert tc == pytest.approx(91.667, abs=1e-3)
    assert tc == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("peak", [10.0, 100.0])
def test_unequal_ends(peak):
    volts = 0.6 - 1e-6 * (SWEEP - peak) ** 2
    volts += 0.6 - volts[SWEEP == 27][0]
    low_end = max(abs(0 - peak), abs(110 - peak))
    expected = 1e-6 * low_end**2 / (0.6 * 110) * 1e6
    tc = tcbox.tc_ppm(SWEEP, volts)
    print(f"tcbox: parabola peaking at {peak:g} C reads {tc:.3f} ppm/C")
    assert tc == pytest.approx(expected, rel=1e-9)


def test_any_order():
    volts = 0.6 + 0.001568 - 2e-6 * (SWEEP - 55) ** 2
    order = np.random.default_rng(7).permutation(SWEEP.size)
    print("tcbox: shuffled and reversed points give the same figure")
    assert tcbox.tc_ppm(SWEEP[order], volts[order]) == pytest.approx(tcbox.tc_ppm(SWEEP, volts), rel=1e-12)
    assert tcbox.tc_ppm(SWEEP[::-1], volts[::-1]) == pytest.approx(tcbox.tc_ppm(SWEEP, volts), rel=1e-12)


def test_three_points():
    tc = tcbox.tc_ppm([110, 0, 27], [0.601, 0.599, 0.600])
    print(f"tcbox: three points read {tc:.3f} ppm/C")
    assert tc == pytest.approx(0.002 / (0.6 * 110) * 1e6, rel=1e-12)


# Refusals

@pytest.mark.parametrize("temps, volts, reason", [
    ([0, 50, 110], [0.6, 0.6, 0.6], "no point at 27"),
    ([5, 27, 110], [0.6, 0.6, 0.6], "must reach"),
    ([0, 27, 100], [0.6, 0.6, 0.6], "must reach"),
    ([0, 27], [0.6, 0.6], "fewer than 3"),
    ([0, 27, 27, 110], [0.6, 0.6, 0.6, 0.6], "more than once"),
    ([0, 27, 110], [0.6, math.nan, 0.6], "NaN"),
    ([0, 27, math.nan], [0.6, 0.6, 0.6], "NaN"),
    ([0, 27, 110], [0.6, 0.6], "temperatures but"),
    ([0, 27, 110], [0.6, 0.0, 0.6], "27 C is 0"),
    (["a", 27, 110], [0.6, 0.6, 0.6], "numbers"),
])
def test_refusals(temps, volts, reason):
    print(f"tcbox: refusing {temps} {volts}")
    with pytest.raises(TcError, match=reason):
        tcbox.tc_ppm(temps, volts)


# Command line

def test_command_two_columns(tmp_path):
    path = tmp_path / "sweep.txt"
    volts = 0.6 * (1 + 50e-6 * (SWEEP - 27))
    path.write_text("".join(f"{t:g} {v:.9f}\n" for t, v in zip(SWEEP, volts)))
    result = command(str(path))
    print(f"tcbox: command printed {result.stdout.strip()!r}")
    assert result.returncode == 0, result.stderr
    assert result.stdout == "tc_ppm = 50.000\n"


def test_command_wrdata_column(tmp_path):
    path = tmp_path / "sweep.dat"
    flat = np.full(SWEEP.size, 0.6)
    tilted = 0.6 * (1 + 20e-6 * (SWEEP - 27))
    path.write_text("".join(f" {t:.8e}  {a:.8e}  {t:.8e}  {b:.8e} \n" for t, a, b in zip(SWEEP, flat, tilted)))
    first = command(str(path))
    second = command(str(path), "--column", "2")
    print(f"tcbox: vectors 1 and 2 read {first.stdout.strip()!r} and {second.stdout.strip()!r}")
    assert first.stdout == "tc_ppm = 0.000\n"
    assert second.stdout == "tc_ppm = 20.000\n"


@pytest.mark.parametrize("text, reason", [
    ("", "empty"),
    ("0 0.6\n27 0.6\n110 garbage\n", "line 3"),
    ("0 0.6 1\n27 0.6 1\n110 0.6 1\n", "neither"),
    ("0 0.6\n50 0.6\n110 0.6\n", "no point at 27"),
])
def test_command_refusals(tmp_path, text, reason):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    result = command(str(path))
    print(f"tcbox: command refused with {result.stderr.strip()!r}")
    assert result.returncode == 1
    assert result.stdout == ""
    assert reason in result.stderr


def test_command_missing(tmp_path):
    result = command(str(tmp_path / "absent.txt"))
    print("tcbox: a missing file is refused")
    assert result.returncode == 1
    assert "cannot read" in result.stderr


# Real ngspice sweep

def test_ngspice_divider(tmp_path):
    deck = tmp_path / "divider.sp"
    deck.write_text(
        "Divider with one temperature-dependent resistor\n"
        "V1 a 0 1\n"
        "R1 a b 1k tc1=1e-3\n"
        "R2 b 0 1k\n"
        ".control\n"
        "set num_threads=1\n"
        "dc temp 0 110 1\n"
        "set numdgt=12\n"
        "wrdata divider.dat v(b)\n"
        ".endc\n"
        ".end\n")
    ngspice.run(deck, tmp_path / "divider.log")
    result = command(str(tmp_path / "divider.dat"))
    expected = (1 / (2 - 0.027) - 1 / (2 + 0.083)) / (0.5 * 110) * 1e6
    print(f"tcbox: ngspice divider {result.stdout.strip()!r}, expected {expected:.3f}")
    assert result.returncode == 0, result.stderr
    assert float(result.stdout.split("=")[1]) == pytest.approx(expected, abs=2e-3)
