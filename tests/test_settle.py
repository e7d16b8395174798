"""Settling time tests"""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from wakeref import ngspice, settle
from wakeref.settle import SettleError

ROOT = Path(__file__).resolve().parents[1]
TAU = 1e-6
STEP = 1e-9


def command(*args):
    return subprocess.run([sys.executable, "-m", "wakeref.settle", *args], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def piecewise(points, end=20e-6, step=10e-9):
    """Trace sampled on a grid that holds every corner, so linear interpolation is exact."""
    time = np.arange(round(end / step) + 1) * step
    corners_t, corners_v = zip(*points)
    return time, np.interp(time, corners_t, corners_v)


def exponential(start, initial, end=30e-6):
    time = np.arange(round(end / STEP) + 1) * STEP
    vref = 0.6 + (initial - 0.6) * np.exp(-np.clip(time - start, 0, None) / TAU)
    return time, vref


def second_order(start, zeta=0.5, frequency=1e6, end=30e-6):
    """Underdamped step from 0 V to 0.6 V, whose peak is 0.6 V times 1 + exp(-pi zeta / sqrt(1 - zeta^2))."""
    time = np.arange(round(end / STEP) + 1) * STEP
    elapsed = np.clip(time - start, 0, None)
    omega = 2 * math.pi * frequency
    damped = omega * math.sqrt(1 - zeta ** 2)
    ring = np.exp(-zeta * omega * elapsed) * (np.cos(damped * elapsed)
                                              + zeta / math.sqrt(1 - zeta ** 2) * np.sin(damped * elapsed))
    return time, 0.6 * (1 - ring)


def two_pole(start, direction, end, slow=5e-6, amplitude=0.02):
    """Fast step to within a slow tail of 20 mV, which then decays towards 0.6 V from below (-1) or above (+1)."""
    time = np.arange(round(end / STEP) + 1) * STEP
    elapsed = np.clip(time - start, 0, None)
    fast = (0.6 if direction < 0 else 0.05) - amplitude
    return time, 0.6 + direction * (amplitude * np.exp(-elapsed / slow) + fast * np.exp(-elapsed / 0.3e-6))


def write_wrdata(path, time, *vectors):
    """Columns as ngspice wrdata writes them: a scale and a value per vector."""
    with open(path, "w") as file:
        for row in range(len(time)):
            file.write("".join(f" {time[row]:.8e}  {vector[row]:.8e} " for vector in vectors) + "\n")


# Exponential approach

def test_rise_from_below():
    time, vref = exponential(2e-6, 0.0)
    result = settle.settle(time, vref, 2e-6)
    expected = TAU * math.log(0.6 / 3e-3)
    print(f"settle: rise from 0 V settles in {result.seconds * 1e6:.4f} us, expected {expected * 1e6:.4f} us")
    assert result.seconds == pytest.approx(expected, rel=1e-4)
    assert result.final == pytest.approx(0.6, abs=1e-9)


def test_fall_from_above():
    time, vref = exponential(2e-6, 0.65)
    result = settle.settle(time, vref, 2e-6)
    expected = TAU * math.log(0.05 / 3e-3)
    print(f"settle: fall from 0.65 V settles in {result.seconds * 1e6:.4f} us, expected {expected * 1e6:.4f} us")
    assert result.seconds == pytest.approx(expected, rel=1e-4)


def test_band_width():
    time, vref = exponential(2e-6, 0.0)
    result = settle.settle(time, vref, 2e-6, band=1e-3)
    print(f"settle: 1 mV band gives {result.seconds * 1e6:.4f} us")
    assert result.seconds == pytest.approx(TAU * math.log(600), rel=1e-4)


# Last exit, from either side

def test_overshoot_then_dip():
    time, vref = piecewise([(0, 0.6), (1e-6, 0.6), (2e-6, 0.62), (3e-6, 0.6),
                            (5e-6, 0.6), (6e-6, 0.59), (7e-6, 0.6), (20e-6, 0.6)])
    result = settle.settle(time, vref, 1e-6)
    print(f"settle: overshoot then dip, last exit at {result.exit * 1e6:.4f} us")
    assert result.exit == pytest.approx(6.7e-6, abs=1e-12)
    assert result.seconds == pytest.approx(5.7e-6, abs=1e-12)


def test_dip_then_overshoot():
    time, vref = piecewise([(0, 0.6), (1e-6, 0.6), (2e-6, 0.59), (3e-6, 0.6),
                            (5e-6, 0.6), (6e-6, 0.62), (7e-6, 0.6), (20e-6, 0.6)])
    result = settle.settle(time, vref, 1e-6)
    print(f"settle: dip then overshoot, last exit at {result.exit * 1e6:.4f} us")
    assert result.exit == pytest.approx(6.85e-6, abs=1e-12)
    assert result.seconds == pytest.approx(5.85e-6, abs=1e-12)


def test_settled_at_t0():
    time = np.linspace(0, 20e-6, 2001)
    vref = 0.6 + 0.5e-3 * np.sin(time * 2e6)
    result = settle.settle(time, vref, 5e-6)
    print(f"settle: a trace inside the band gives {result.seconds} s")
    assert result.seconds == 0.0


def test_settled_before_t0():
    time, vref = piecewise([(0, 0.0), (2e-6, 0.6), (20e-6, 0.6)])
    result = settle.settle(time, vref, 5e-6)
    print(f"settle: a trace settled before t0 gives {result.seconds} s")
    assert result.seconds == 0.0
    assert result.exit < 5e-6


def test_final_value_off_target():
    time, vref = piecewise([(0, 0.0), (2e-6, 0.62), (20e-6, 0.62)])
    result = settle.settle(time, vref, 0.0)
    print(f"settle: final value {result.final:.4f} V is taken from the trace, not the target")
    assert result.final == pytest.approx(0.62)
    assert result.seconds == pytest.approx(2e-6 * 0.617 / 0.62, abs=1e-12)


# Peak and overshoot

def test_second_order_overshoot():
    time, vref = second_order(2e-6)
    result = settle.settle(time, vref, 2e-6)
    expected = 600 * math.exp(-math.pi / math.sqrt(3))
    print(f"settle: second-order step overshoots {result.overshoot_mv:.4f} mV, expected {expected:.4f} mV")
    assert result.overshoot_mv == pytest.approx(expected, abs=1e-3)
    assert result.peak == pytest.approx(0.6 + expected * 1e-3, abs=1e-6)


def test_lighter_damping_overshoots_more():
    time, vref = second_order(2e-6, zeta=0.3)
    result = settle.settle(time, vref, 2e-6)
    expected = 600 * math.exp(-0.3 * math.pi / math.sqrt(1 - 0.09))
    print(f"settle: damping 0.3 overshoots {result.overshoot_mv:.4f} mV, expected {expected:.4f} mV")
    assert result.overshoot_mv == pytest.approx(expected, abs=1e-3)


def test_rise_from_below_has_no_overshoot():
    time, vref = exponential(2e-6, 0.0)
    result = settle.settle(time, vref, 2e-6)
    print(f"settle: rise from 0 V overshoots {result.overshoot_mv:.6f} mV, peak {result.peak:.6f} V")
    assert result.overshoot_mv == pytest.approx(0.0, abs=1e-6)
    assert result.peak == pytest.approx(0.6, abs=1e-6)


def test_dip_is_not_overshoot():
    time, vref = piecewise([(0, 0.6), (1e-6, 0.6), (2e-6, 0.59), (3e-6, 0.6), (20e-6, 0.6)])
    result = settle.settle(time, vref, 1e-6)
    print(f"settle: a 10 mV dip overshoots {result.overshoot_mv:.6f} mV")
    assert result.overshoot_mv == 0.0
    assert result.peak == pytest.approx(0.6, abs=1e-12)


@pytest.mark.parametrize("points", [
    [(0, 0.6), (1e-6, 0.6), (2e-6, 0.62), (3e-6, 0.6), (5e-6, 0.6), (6e-6, 0.59), (7e-6, 0.6), (20e-6, 0.6)],
    [(0, 0.6), (1e-6, 0.6), (2e-6, 0.59), (3e-6, 0.6), (5e-6, 0.6), (6e-6, 0.62), (7e-6, 0.6), (20e-6, 0.6)],
])
def test_overshoot_with_dip_in_either_order(points):
    time, vref = piecewise(points)
    result = settle.settle(time, vref, 1e-6)
    print(f"settle: 20 mV above and 10 mV below final overshoots {result.overshoot_mv:.4f} mV")
    assert result.overshoot_mv == pytest.approx(20.0, abs=1e-9)
    assert result.peak == pytest.approx(0.62, abs=1e-12)


def test_peak_before_t0_is_ignored():
    time, vref = piecewise([(0, 0.0), (1e-6, 0.7), (2e-6, 0.6), (4e-6, 0.6), (5e-6, 0.605), (6e-6, 0.6),
                            (20e-6, 0.6)])
    result = settle.settle(time, vref, 3e-6)
    print(f"settle: a 100 mV spike before t0 and a 5 mV bump after it overshoot {result.overshoot_mv:.4f} mV")
    assert result.overshoot_mv == pytest.approx(5.0, abs=1e-9)


def test_start_above_final_counts():
    time, vref = exponential(2e-6, 0.65)
    result = settle.settle(time, vref, 2e-6)
    print(f"settle: a fall from 0.65 V overshoots {result.overshoot_mv:.4f} mV")
    assert result.overshoot_mv == pytest.approx(50.0, abs=1e-6)


# Refusals

def test_stalled_wake():
    time, vref = piecewise([(0, 0.0), (3e-6, 0.2), (40e-6, 0.2)], end=40e-6)
    print("settle: a wake-up stalled at 0.2 V is refused")
    with pytest.raises(SettleError, match="not within"):
        settle.settle(time, vref, 0.0)


def test_stalled_high():
    time, vref = piecewise([(0, 0.0), (3e-6, 0.9), (40e-6, 0.9)], end=40e-6)
    print("settle: a reference stuck at 0.9 V is refused")
    with pytest.raises(SettleError, match="not within"):
        settle.settle(time, vref, 0.0)


def test_still_moving():
    time, vref = piecewise([(0, 0.55), (40e-6, 0.65)], end=40e-6)
    print("settle: a reference still ramping at the end is refused")
    with pytest.raises(SettleError, match="still moves"):
        settle.settle(time, vref, 0.0)


# Slow drift at the end of a short run

@pytest.mark.parametrize("direction", [-1, 1])
def test_drift_in_short_run(direction):
    time, vref = two_pole(2e-6, direction, end=14e-6)
    tail = vref[time >= 14e-6 * 0.95]
    print(f"settle: a {'rising' if direction < 0 else 'falling'} slow tail spreads {np.ptp(tail) * 1e3:.3f} mV "
          "in the last 5 % of a 14 us run, inside the band, and is refused")
    assert np.ptp(tail) < 3e-3
    with pytest.raises(SettleError, match="drifts"):
        settle.settle(time, vref, 2e-6)


@pytest.mark.parametrize("direction", [-1, 1])
def test_drift_settled_in_long_run(direction):
    time, vref = two_pole(2e-6, direction, end=80e-6)
    result = settle.settle(time, vref, 2e-6)
    expected = 5e-6 * math.log(0.02 / 3e-3)
    print(f"settle: the same slow tail in an 80 us run settles in {result.seconds * 1e6:.4f} us, "
          f"expected {expected * 1e6:.4f} us")
    assert result.seconds == pytest.approx(expected, rel=1e-4)
    assert result.final == pytest.approx(0.6, abs=1e-6)


@pytest.mark.parametrize("slope", [0.2e3, -0.2e3])
def test_linear_drift(slope):
    time = np.linspace(0, 27.5e-6, 2751)
    vref = 0.6 + slope * (time - 20e-6)
    print(f"settle: a steady drift of {slope * 1e-3:+.1f} mV/us over a 27.5 us run is refused")
    with pytest.raises(SettleError, match="drifts"):
        settle.settle(time, vref, 5e-6)


@pytest.mark.parametrize("case", ["short", "backwards", "repeated", "nan", "lengths", "text", "early", "late", "t0 nan"])
def test_bad_traces(case):
    time, vref = piecewise([(0, 0.0), (2e-6, 0.6), (20e-6, 0.6)])
    t0 = 1e-6
    if case == "short":
        time, vref = time[-9:], vref[-9:]
        t0 = time[0]
    elif case == "backwards":
        time = time.copy()
        time[100], time[101] = time[101], time[100]
    elif case == "repeated":
        time = time.copy()
        time[101] = time[100]
    elif case == "nan":
        vref = vref.copy()
        vref[500] = math.nan
    elif case == "lengths":
        vref = vref[:-1]
    elif case == "text":
        vref = ["x"] * len(time)
    elif case == "early":
        t0 = -1e-6
    elif case == "late":
        t0 = 21e-6
    elif case == "t0 nan":
        t0 = math.nan
    print(f"settle: {case} trace is refused")
    with pytest.raises(SettleError):
        settle.settle(time, vref, t0)


# Trigger crossing

def test_trigger_edges():
    time, pd = piecewise([(0, 0.0), (1e-6, 0.0), (1.01e-6, 1.8), (3e-6, 1.8), (3.01e-6, 0.0), (20e-6, 0.0)])
    rising = settle.crossing(time, pd, 0.9, falling=False)
    falling = settle.crossing(time, pd, 0.9, falling=True)
    print(f"settle: rising edge at {rising * 1e6:.4f} us, falling edge at {falling * 1e6:.4f} us")
    assert rising == pytest.approx(1.005e-6, abs=1e-14)
    assert falling == pytest.approx(3.005e-6, abs=1e-14)


def test_trigger_first_of_two():
    time, pd = piecewise([(0, 1.8), (2e-6, 1.8), (2.01e-6, 0.0), (5e-6, 0.0), (5.01e-6, 1.8),
                          (8e-6, 1.8), (8.01e-6, 0.0), (20e-6, 0.0)])
    found = settle.crossing(time, pd, 0.9, falling=True)
    print(f"settle: first of two falling edges at {found * 1e6:.4f} us")
    assert found == pytest.approx(2.005e-6, abs=1e-14)


def test_trigger_level():
    time, vdd = piecewise([(0, 0.0), (1e-6, 0.0), (2e-6, 1.8), (20e-6, 1.8)])
    found = settle.crossing(time, vdd, 1.62, falling=False)
    print(f"settle: supply reaches 1.62 V at {found * 1e6:.4f} us")
    assert found == pytest.approx(1.9e-6, abs=1e-14)


def test_trigger_missing():
    time, pd = piecewise([(0, 1.8), (2e-6, 1.8), (2.01e-6, 0.0), (20e-6, 0.0)])
    print("settle: no rising edge on a falling-only trigger is refused")
    with pytest.raises(SettleError, match="never rises"):
        settle.crossing(time, pd, 0.9, falling=False)
    with pytest.raises(SettleError, match="never falls"):
        settle.crossing(time, pd, 2.0, falling=True)


# Reading wrdata

def test_read_wrdata(tmp_path):
    time, vref = exponential(2e-6, 0.0, end=5e-6)
    pd = np.where(time < 2e-6, 1.8, 0.0)
    path = tmp_path / "pair.dat"
    write_wrdata(path, time, vref, pd)
    read_time, columns = settle.read_wrdata(path)
    print(f"settle: read {len(read_time)} rows and {len(columns)} vectors")
    assert len(columns) == 2
    assert np.allclose(read_time, time, rtol=1e-8, atol=0)
    assert np.allclose(columns[0], vref, rtol=1e-8, atol=1e-12)
    assert np.array_equal(columns[1], pd)


def test_read_wrdata_names(tmp_path):
    path = tmp_path / "named.dat"
    path.write_text(" time            v(vref)         time            v(pd)\n"
                    + "".join(f" {k}e-6 0.{k} {k}e-6 1.8\n" for k in range(1, 6)))
    time, columns = settle.read_wrdata(path)
    print("settle: a line of vector names is skipped")
    assert time[-1] == 5e-6 and columns[0][-1] == 0.5 and columns[1][0] == 1.8


@pytest.mark.parametrize("text, reason", [
    ("", "empty"),
    ("\n\n", "empty"),
    (" 1.0e-06 6.0e-01\n", "too few"),
    (" time v(vref)\n", "too few"),
    (" 1e-6 0.6\n 2e-6 0.6x\n", "not a row of numbers"),
    (" 1e-6 0.6\n 2e-6 nan\n", "not a row of numbers"),
    (" 1e-6 0.6\n 2e-6\n", "columns"),
    (" 1e-6 0.6 1e-6\n 2e-6 0.6 2e-6\n", "pairs"),
    (" 1e-6 0.6 1e-6 1.8\n 2e-6 0.6 3e-6 1.8\n", "differs"),
    ("\x00\x01binary\n", "not a row of numbers|too few|names"),
])
def test_read_wrdata_refusals(tmp_path, text, reason):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    print(f"settle: refusing {text[:30]!r}")
    with pytest.raises(SettleError, match=reason):
        settle.read_wrdata(path)


def test_read_wrdata_missing(tmp_path):
    print("settle: a missing file is refused")
    with pytest.raises(SettleError, match="cannot read"):
        settle.read_wrdata(tmp_path / "absent.dat")


# Command line

@pytest.fixture
def wake_file(tmp_path):
    time = np.arange(30001) * STEP
    pd = np.interp(time, [0, 2e-6, 2.01e-6, 30e-6], [1.8, 1.8, 0.0, 0.0])
    vdd = np.interp(time, [0, 1e-6, 2e-6, 30e-6], [0.0, 0.0, 1.8, 1.8])
    _, vref = exponential(2.005e-6, 0.0)
    path = tmp_path / "wake.dat"
    write_wrdata(path, time, vref, pd, vdd)
    return path


@pytest.mark.parametrize("args, expected", [
    (["--t0", "2.005e-6"], 5.2983),
    (["--trigger-column", "2", "--level", "0.9", "--falling"], 5.2983),
    (["--trigger-column", "3", "--level", "1.62", "--rising"], 5.4033),
])
def test_command(wake_file, args, expected):
    result = command(str(wake_file), *args)
    print(f"settle: {' '.join(args)} prints {result.stdout.split()}")
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(figures) == ["settle_us", "vref_final", "vref_peak", "overshoot_mv"]
    assert float(figures["settle_us"]) == pytest.approx(expected, abs=2e-4)
    assert float(figures["vref_final"]) == pytest.approx(0.6, abs=1e-6)
    assert float(figures["vref_peak"]) == pytest.approx(0.6, abs=1e-6)
    assert float(figures["overshoot_mv"]) == pytest.approx(0.0, abs=1e-3)


def test_command_overshoot(tmp_path):
    time, vref = second_order(2e-6)
    pd = np.interp(time, [0, 1.99e-6, 2e-6, 30e-6], [1.8, 1.8, 0.0, 0.0])
    path = tmp_path / "ring.dat"
    write_wrdata(path, time, vref, pd)
    result = command(str(path), "--trigger-column", "2", "--level", "0.9", "--falling")
    print(f"settle: a ringing wake-up prints {result.stdout.split()}")
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    expected = 600 * math.exp(-math.pi / math.sqrt(3))
    assert float(figures["overshoot_mv"]) == pytest.approx(expected, abs=1e-3)
    assert float(figures["vref_peak"]) == pytest.approx(0.6 + expected * 1e-3, abs=2e-6)


def test_command_swapped_edge(wake_file):
    result = command(str(wake_file), "--trigger-column", "2", "--level", "0.9", "--rising")
    print(f"settle: rising on PD refused with {result.stderr.strip()!r}")
    assert result.returncode == 1
    assert result.stdout == ""
    assert "never rises" in result.stderr


def test_command_missing_column(wake_file):
    result = command(str(wake_file), "--column", "4", "--t0", "1e-6")
    print("settle: a vector beyond the file is refused")
    assert result.returncode == 1
    assert "column 4" in result.stderr


@pytest.mark.parametrize("name, trace, t0, message", [
    ("stalled", lambda: piecewise([(0, 0.0), (3e-6, 0.2), (40e-6, 0.2)], end=40e-6), "0", "not within"),
    ("drifting", lambda: two_pole(2e-6, -1, end=14e-6), "2e-6", "drifts"),
])
def test_command_refuses(tmp_path, name, trace, t0, message):
    time, vref = trace()
    path = tmp_path / f"{name}.dat"
    write_wrdata(path, time, vref)
    result = command(str(path), "--t0", t0)
    print(f"settle: a {name} wake refused with {result.stderr.strip()!r}")
    assert result.returncode == 1
    assert result.stdout == ""
    assert message in result.stderr


def test_command_garbled(tmp_path):
    path = tmp_path / "garbled.dat"
    path.write_text(" 1e-6 0.6\n 2e-6 0.6\n oops\n")
    result = command(str(path), "--t0", "1e-6")
    print("settle: a garbled file is refused")
    assert result.returncode == 1
    assert result.stdout == ""
    assert "line 3" in result.stderr


def test_command_missing_file(tmp_path):
    result = command(str(tmp_path / "absent.dat"), "--t0", "1e-6")
    print(f"settle: a missing file is refused with {result.stderr.strip()!r}")
    assert result.returncode == 1
    assert result.stdout == ""
    assert "cannot read" in result.stderr


# Real ngspice output

def test_ngspice_rc(tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text(
        "RC step settling\n"
        "V1 in 0 PWL(0 0 1u 0 1.001u 0.6)\n"
        "R1 in out 10k\n"
        "C1 out 0 100p\n"
        ".control\n"
        "set num_threads=1\n"
        "tran 2n 20u\n"
        "set numdgt=12\n"
        "wrdata rc.dat v(out) v(in)\n"
        ".endc\n"
        ".end\n")
    ngspice.run(deck, tmp_path / "rc.log")
    time, columns = settle.read_wrdata(tmp_path / "rc.dat")
    t0 = settle.crossing(time, columns[1], 0.3, falling=False)
    result = settle.settle(time, columns[0], t0)
    expected = TAU * math.log(0.6 / 3e-3)
    print(f"settle: ngspice RC settles in {result.seconds * 1e6:.4f} us, expected {expected * 1e6:.4f} us")
    assert t0 == pytest.approx(1.0005e-6, abs=1e-12)
    assert result.seconds == pytest.approx(expected, rel=0.01)
