"""Trim code tests"""

import math
import subprocess
import sys
from pathlib import Path

import pytest

from wakeref import trim
from wakeref.trim import TrimError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def command(*args):
    return subprocess.run([sys.executable, "-m", "wakeref.trim", *args], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


# Known codes

@pytest.mark.parametrize("v16, code, error", [
    (0.600, 16, 0.0),
    (0.604, 14, (0.604 * 229 / 231 - 0.6) * 1000),
    (0.590, 20, (0.590 * 235 / 231 - 0.6) * 1000),
    (0.640, 2, (0.640 * 217 / 231 - 0.6) * 1000),
])
def test_known_codes(v16, code, error):
    found = trim.code_for(v16)
    trimmed = trim.error_mv(trim.predicted(v16, found))
    print(f"trim: V16 = {v16} V gives code {found}, {trimmed:+.4f} mV")
    assert found == code
    assert trimmed == pytest.approx(error, abs=1e-9)
    assert abs(trimmed) < 1.4


def test_hand_figures():
    print("trim: hand-computed figures of V16 = 0.604 V")
    assert trim.predicted(0.604, 14) == pytest.approx(0.5987706, abs=1e-7)
    assert trim.error_mv(0.5987706) == pytest.approx(-1.2294, abs=1e-4)
    assert trim.predicted(0.6, 31) == pytest.approx(0.6 * 246 / 231, rel=1e-12)
    assert trim.predicted(0.6, 0) == pytest.approx(0.6 * 215 / 231, rel=1e-12)


def test_error_sign():
    print("trim: high VREF reads as a positive error")
    assert trim.error_mv(0.603) == pytest.approx(3.0)
    assert trim.error_mv(0.597) == pytest.approx(-3.0)


def test_high_v16_takes_low_code():
    print("trim: direction of the code against V16")
    assert trim.code_for(0.61) < 16 < trim.code_for(0.59)


# Ends of the range

def test_exact_end_codes():
    low = 0.6 * 231 / 215
    high = 0.6 * 231 / 246
    print(f"trim: V16 = {low:.6f} V gives code 0, {high:.6f} V gives code 31")
    assert trim.code_for(low) == 0
    assert trim.code_for(high) == 31
    assert trim.error_mv(trim.predicted(low, 0)) == pytest.approx(0, abs=1e-9)
    assert trim.error_mv(trim.predicted(high, 31)) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("v16, code", [(0.6461, 0), (0.5623, 31)])
def test_last_codes_inside(v16, code):
    print(f"trim: V16 = {v16} V still trims, code {code}")
    assert trim.code_for(v16) == code


@pytest.mark.parametrize("v16", [0.65, 0.6462, 0.70, 0.55, 0.5622, 0.50])
def test_beyond_range(v16):
    print(f"trim: V16 = {v16} V is out of range")
    with pytest.raises(TrimError, match="outside 0 to 31"):
        trim.code_for(v16)


@pytest.mark.parametrize("v16", [None, math.nan, math.inf, -math.inf, 0.0, -0.6, "0.6", True, 1e-320])
def test_bad_v16(v16):
    print(f"trim: V16 = {v16!r} is refused")
    with pytest.raises(TrimError):
        trim.code_for(v16)


@pytest.mark.parametrize("code", [-1, 32, 16.0, True, None])
def test_bad_code(code):
    print(f"trim: code {code!r} is refused")
    with pytest.raises(TrimError):
        trim.predicted(0.6, code)


# Rounding of half steps

@pytest.mark.parametrize("x, rounded", [(2.5, 3), (0.5, 1), (-0.5, 0), (-1.5, -1), (-2.5, -2), (2.4999, 2), (-1.5001, -2)])
def test_round_half_up(x, rounded):
    print(f"trim: {x} rounds to {rounded}")
    assert trim.round_half_up(x) == rounded


@pytest.mark.parametrize("steps, code", [
    (2.5, 19), (-1.5, 15), (0.5, 17), (-0.5, 16), (3.5, 20), (-2.5, 14), (-12.5, 4),
    (-16.5, 0), (2.499, 18), (-1.501, 14),
])
def test_half_step_codes(steps, code):
    v16 = 0.6 / (1 + steps / 231)
    print(f"trim: V16 = {v16:.7f} V lies {steps} steps from code 16, code {code}")
    assert trim.code_for(v16) == code


def test_half_step_past_top():
    v16 = 0.6 / (1 + 15.5 / 231)
    print(f"trim: V16 = {v16:.7f} V rounds up to code 32 and is refused")
    with pytest.raises(TrimError, match="code 32"):
        trim.code_for(v16)


# Reading the simulator output

def test_read_real_log():
    text = (CASES / "vref16.log").read_text()
    print("trim: reading vref16 from a real ngspice log")
    assert trim.read_value(text, "vref16") == pytest.approx(0.6041234, abs=1e-12)
    assert trim.read_value(text, "VREF16") == pytest.approx(0.6041234, abs=1e-12)
    assert trim.read_value(text, "vref_avg") == pytest.approx(0.6041234, abs=1e-12)
    assert trim.read_value(text, "t_half") == pytest.approx(4.96826e-07, rel=1e-9)


@pytest.mark.parametrize("line", [
    "vref16 = 6.041234e-01",
    "VREF16              =  6.041234e-01",
    "vref16 = 6.041234e-01 at= 1.200000e-05",
    "  vref16 = 6.041234e-01 from=  1.0e-05 to=  2.0e-05",
    "vref16=6.041234e-01",
])
def test_read_forms(line):
    print(f"trim: reading {line.strip()!r}")
    text = f"Circuit: bench\nvref16x = 9.9e-01\nother = 1\n{line}\n"
    assert trim.read_value(text, "vref16") == pytest.approx(0.6041234)


@pytest.mark.parametrize("text, reason", [
    ("other = 6.0e-01\n", "no figure"),
    ("vref16x = 6.0e-01\n", "no figure"),
    ("", "no figure"),
    ("vref16 = failed\n", "failed"),
    ("vref16 = abc\n", "not a number"),
    ("vref16 = \n", "not a number"),
    ("vref16 = nan\n", "not a number"),
    ("vref16 = 6.0e-01\nvref16 = 6.1e-01\n", "different values"),
    (" .meas tran vref16 when v(vref)=0.9 rise=1 failed!\nvref16 = 6.0e-01\n", "failed"),
    ("Error: measure  vref16  when(WHEN) : out of interval\n", "failed"),
])
def test_read_refusals(text, reason):
    print(f"trim: refusing {text.strip()[:50]!r}")
    with pytest.raises(TrimError, match=reason):
        trim.read_value(text, "vref16")


def test_read_failed_log():
    text = (CASES / "vref16_failed.log").read_text()
    print("trim: a real failed measure is refused, the other figures stay readable")
    with pytest.raises(TrimError, match="failed"):
        trim.read_value(text, "vref16")
    assert trim.read_value(text, "vref_avg") == pytest.approx(0.6041234)


def test_read_repeated_equal_values():
    print("trim: the same value printed by two runs is accepted")
    assert trim.read_value("vref16 = 6.0e-01\nVREF16 = 6.000000e-01\n", "vref16") == 0.6


def test_read_not_text():
    print("trim: missing output is refused")
    with pytest.raises(TrimError):
        trim.read_value(None, "vref16")


# Command line

def test_command():
    result = command("--log", str(CASES / "vref16.log"), "--name", "vref16")
    print(f"trim: command printed {result.stdout.split()}")
    assert result.returncode == 0, result.stderr
    expected = (0.6041234 * (1 + (14 - 16) / 231) - 0.6) * 1000
    assert result.stdout == f"code = 14\npredicted_mv = {expected:.4f}\n"
    assert result.stdout.endswith("predicted_mv = -1.1071\n")


def test_command_failed_measure():
    result = command("--log", str(CASES / "vref16_failed.log"), "--name", "vref16")
    print(f"trim: command refused with {result.stderr.strip()[:70]!r}")
    assert result.returncode == 1
    assert result.stdout == ""
    assert "failed" in result.stderr


def test_command_out_of_range(tmp_path):
    log = tmp_path / "high.log"
    log.write_text("vref16              =  6.500000e-01\n")
    result = command("--log", str(log))
    print(f"trim: command refused with {result.stderr.strip()[:70]!r}")
    assert result.returncode == 1
    assert "outside 0 to 31" in result.stderr


def test_command_missing_log(tmp_path):
    result = command("--log", str(tmp_path / "absent.log"))
    print("trim: a missing log is refused")
    assert result.returncode == 1
    assert "cannot read" in result.stderr
