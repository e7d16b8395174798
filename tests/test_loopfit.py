"""Loop figures and the pole and zero fit"""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from wakeref import loopfit
from wakeref.loopfit import FitError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FREQ = np.logspace(1, 8, 141)
S = 2j * math.pi * FREQ


def response(poles, zeros, gain=1.0):
    """A response with the given poles and zeros in Hz (complex ones by their upper member), unity-normalised."""
    value = np.full_like(S, gain)
    for pole in poles:
        for member in ((pole,) if pole.imag == 0 else (pole, pole.conjugate())):
            value = value / (1 - S / (2 * math.pi * member))
    for zero in zeros:
        for member in ((zero,) if zero.imag == 0 else (zero, zero.conjugate())):
            value = value * (1 - S / (2 * math.pi * member))
    return value


def pair(natural, quality):
    real = -natural / (2 * quality)
    return complex(real, math.sqrt(natural ** 2 - real ** 2))


def write(path, freq, values):
    path.write_text("".join(f" {f:.8e}  {v.real:.8e} {v.imag:.8e}\n" for f, v in zip(freq, values)))
    return path


# Open-loop figures with known answers

def test_crossover_two_poles():
    # T = 1000 / ((1 + s/p1)(1 + s/p2)), p1 = 1 kHz, p2 = 2 MHz
    ratio = response([complex(-1e3, 0), complex(-2e6, 0)], [], 1000.0)
    unity, margin = loopfit.crossover(FREQ, ratio)
    # |T| = 1 where (1 + (f/1k)^2)(1 + (f/2M)^2) = 1e6, solved by fixed-point iteration
    f = 1e6
    for _ in range(60):
        f = 1e3 * math.sqrt(1e6 / (1 + (f / 2e6) ** 2) - 1)
    pm = 180 - math.degrees(math.atan(f / 1e3) + math.atan(f / 2e6))
    print(f"loopfit: two poles cross at {unity:.4g} Hz ({f:.4g}), margin {margin:.2f} ({pm:.2f}) degrees")
    assert unity == pytest.approx(f, rel=0.01)
    assert margin == pytest.approx(pm, abs=0.3)


def test_gain_margin_three_poles():
    # T = 4 / (1 + s/p)^3: -180 degrees at sqrt(3) p, where |T| = 4/8, so 6.02 dB
    ratio = response([complex(-1e6, 0)] * 3, [], 4.0)
    f180, margin = loopfit.gain_margin(FREQ, ratio)
    print(f"loopfit: three equal poles reach -180 at {f180:.4g} Hz with {margin:.3f} dB")
    assert f180 == pytest.approx(math.sqrt(3) * 1e6, rel=0.005)
    assert margin == pytest.approx(20 * math.log10(2), abs=0.05)


def test_gain_margin_sign():
    # A loop with more gain at -180 than 1 has a negative margin
    ratio = response([complex(-1e6, 0)] * 3, [], 16.0)
    _, margin = loopfit.gain_margin(FREQ, ratio)
    print(f"loopfit: a gain of 16 over three poles gives a margin of {margin:.3f} dB")
    assert margin == pytest.approx(-20 * math.log10(2), abs=0.05)


def shaped(phase_knots, slope_db, offset_db):
    """A ratio whose phase is piecewise linear in log f through the knots and whose magnitude is linear in log f."""
    knots_f, knots_deg = zip(*phase_knots)
    phase = np.interp(np.log10(FREQ), np.log10(knots_f), knots_deg)
    magnitude = offset_db + slope_db * np.log10(FREQ)
    return 10 ** (magnitude / 20) * np.exp(1j * np.radians(phase))


def crossing_at(start, end, level, low, high):
    """Frequency where a phase linear in log f from start at low to end at high passes level."""
    return 10 ** (math.log10(low) + (level - start) / (end - start) * math.log10(high / low))


# The phase falls through -180 degrees between 10 kHz and 100 kHz and rises back through it below 1 MHz
DIP = ((10.0, -90.0), (1e4, -90.0), (1e5, -220.0), (1e6, -150.0), (1e8, -150.0))
DIP_FALL = crossing_at(-90, -220, -180, 1e4, 1e5)
DIP_RISE = crossing_at(-220, -150, -180, 1e5, 1e6)


@pytest.mark.parametrize("slope_db, offset_db, worse", [(-5.0, 20.0, "first"), (5.0, -40.0, "last")])
def test_gain_margin_takes_the_worse_crossing(slope_db, offset_db, worse):
    ratio = shaped(DIP, slope_db, offset_db)
    margins = {f: -(offset_db + slope_db * math.log10(f)) for f in (DIP_FALL, DIP_RISE)}
    f180, margin = loopfit.gain_margin(FREQ, ratio)
    expected = DIP_FALL if worse == "first" else DIP_RISE
    print(f"loopfit: margins {margins[DIP_FALL]:.2f} dB falling and {margins[DIP_RISE]:.2f} dB rising, "
          f"worse {worse}: {margin:.3f} dB at {f180:.4g} Hz")
    assert len(loopfit.phase_crossings(FREQ, ratio)) == 2
    assert f180 == pytest.approx(expected, rel=1e-3)
    assert margin == pytest.approx(min(margins.values()), abs=0.01)


def test_gain_margin_at_minus_540():
    # Phase falls through -180 where the margin is wide and through -540 where the loop has more gain
    knots = ((10.0, -90.0), (1e4, -90.0), (1e6, -600.0), (1e8, -600.0))
    ratio = shaped(knots, 4.0, -40.0)
    low, high = (crossing_at(-90, -600, level, 1e4, 1e6) for level in (-180, -540))
    f180, margin = loopfit.gain_margin(FREQ, ratio)
    print(f"loopfit: -180 at {low:.4g} Hz and -540 at {high:.4g} Hz, worst {margin:.3f} dB at {f180:.4g} Hz")
    assert f180 == pytest.approx(high, rel=1e-3)
    assert margin == pytest.approx(40.0 - 4.0 * math.log10(high), abs=0.01)


def test_halved_crossover_is_seen():
    slow = response([complex(-1e3, 0), complex(-2e6, 0)], [], 500.0)
    fast = response([complex(-1e3, 0), complex(-2e6, 0)], [], 1000.0)
    assert loopfit.crossover(FREQ, fast)[0] > 1.6 * loopfit.crossover(FREQ, slow)[0]


def test_no_crossing_fails():
    with pytest.raises(FitError, match="0 dB"):
        loopfit.crossover(FREQ, response([complex(-1e3, 0)], [], 0.5))


def test_no_minus_180_fails():
    with pytest.raises(FitError, match="-180"):
        loopfit.gain_margin(FREQ, response([complex(-1e3, 0)], [], 100.0))


# The fit with known poles and zeros

def test_fit_recovers_pair_real_pole_and_zeros():
    poles = [pair(5.15e6, 1.71), complex(-2.5e7, 0)]
    zeros = [complex(-1.26e5, 0), complex(-1.43e7, 0)]
    result = loopfit.fit(FREQ, response(poles, zeros, 900.0))
    print(f"loopfit: fitted poles {result['poles']}, zeros {result['zeros']}")
    assert len(result["poles"]) == 2
    assert abs(result["poles"][0]) == pytest.approx(5.15e6, rel=1e-3)
    natural = abs(result["poles"][0])
    assert natural / (-2 * result["poles"][0].real) == pytest.approx(1.71, rel=1e-3)
    assert result["poles"][1].real == pytest.approx(-2.5e7, rel=1e-3)
    found = [zero for zero in result["zeros"] if abs(zero) < 1e9]
    assert [zero.real for zero in found] == pytest.approx([-1.26e5, -1.43e7], rel=1e-3)
    assert result["dc"] == pytest.approx(900.0, rel=1e-6)


def test_fit_tells_a_right_half_plane_zero():
    result = loopfit.fit(FREQ, response([complex(-2e6, 0), complex(-3e7, 0)], [complex(5e6, 0)]))
    found = [zero for zero in result["zeros"] if abs(zero) < 1e9]
    print(f"loopfit: zeros {found}")
    assert len(found) == 1 and found[0].real == pytest.approx(5e6, rel=1e-3)
    assert loopfit.describe(found[0]).endswith("RHP")


def test_fit_refuses_an_unstable_response():
    # The closed loop is fitted with stable poles only; a right-half-plane pole cannot be matched
    with pytest.raises(FitError, match="no fit"):
        loopfit.fit(FREQ, response([complex(4e6, 0), complex(-2e7, 0)], []))


def test_fit_refuses_noise():
    rng = np.random.default_rng(7)
    noisy = response([pair(5e6, 1.5)], []) * (1 + 0.3 * rng.standard_normal(len(FREQ)))
    with pytest.raises(FitError, match="no fit"):
        loopfit.fit(FREQ, noisy)


def test_describe():
    assert loopfit.describe(complex(-1e6, 0)) == "1e+06 Hz LHP"
    assert loopfit.describe(pair(5e6, 2.0)) == "pair 5e+06 Hz Q 2.00"


# Files

def test_table_from_files(tmp_path):
    loop = write(tmp_path / "loop_gain.txt", FREQ, response([complex(-1e3, 0), complex(-4e6, 0), complex(-8e6, 0)], [], 3000.0))
    closed = write(tmp_path / "closed_g.txt", FREQ, response([pair(5e6, 1.2), complex(-2e7, 0)], [complex(-1e5, 0)], 1e3))
    run = subprocess.run([sys.executable, "-m", "wakeref.loopfit", str(tmp_path)], cwd=ROOT,
                         capture_output=True, text=True, timeout=60)
    print(run.stdout, run.stderr)
    assert run.returncode == 0
    lines = dict(line.split(" = ") for line in run.stdout.splitlines() if " = " in line)
    assert float(lines["dc_return_db"]) == pytest.approx(20 * math.log10(3000), abs=0.01)
    assert lines["pole_1"] == "pair 5e+06 Hz Q 1.20"
    assert lines["zero_1"] == "1e+05 Hz LHP"


def margins(path):
    return subprocess.run([sys.executable, "-m", "wakeref.loopfit", "--margins", str(path)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("gain", [4.0, 2.0])
def test_margins_command_three_poles(tmp_path, gain):
    # T = A / (1 + s/p)^3 is at -180 degrees at sqrt(3) p, where |T| = A/8
    path = write(tmp_path / "loop_gain.txt", FREQ, response([complex(-1e6, 0)] * 3, [], gain))
    run = margins(path)
    print(f"loopfit --margins, A = {gain:g}: {run.stdout.strip()!r} {run.stderr.strip()!r}")
    assert run.returncode == 0
    lines = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert set(lines) == {"gm_db", "f180_hz"}
    assert float(lines["gm_db"]) == pytest.approx(20 * math.log10(8 / gain), abs=0.05)
    assert float(lines["f180_hz"]) == pytest.approx(math.sqrt(3) * 1e6, rel=0.005)


def test_margins_command_takes_the_worse_crossing(tmp_path):
    path = write(tmp_path / "loop_gain.txt", FREQ, shaped(DIP, 5.0, -40.0))
    run = margins(path)
    print(f"loopfit --margins, phase dip: {run.stdout.strip()!r}")
    lines = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert run.returncode == 0
    assert float(lines["gm_db"]) == pytest.approx(40.0 - 5.0 * math.log10(DIP_RISE), abs=0.01)


def short_file(tmp_path):
    return write(tmp_path / "loop_gain.txt", FREQ[:5], response([complex(-1e6, 0)] * 3, [], 4.0)[:5])


def shallow_file(tmp_path):
    return write(tmp_path / "loop_gain.txt", FREQ, response([complex(-1e3, 0)], [], 100.0))


@pytest.mark.parametrize("name, make, message", [
    ("missing file", lambda tmp_path: tmp_path / "loop_gain.txt", "no return-ratio data"),
    ("garbled line", lambda tmp_path: CASES / "loop_gain_garbled.txt", "not a number"),
    ("too few points", short_file, "fewer than"),
    ("phase above -180", shallow_file, "-180"),
])
def test_margins_command_refuses(tmp_path, name, make, message):
    run = margins(make(tmp_path))
    print(f"loopfit --margins, {name}: status {run.returncode}, {run.stderr.strip()!r}")
    assert run.returncode != 0
    assert "gm_db" not in run.stdout and "f180_hz" not in run.stdout
    assert message in run.stderr


def test_margins_takes_no_corner(tmp_path):
    run = subprocess.run([sys.executable, "-m", "wakeref.loopfit", "tt", "--margins", str(tmp_path / "x")], cwd=ROOT,
                         capture_output=True, text=True, timeout=60)
    print(f"loopfit: a corner with --margins gives status {run.returncode}")
    assert run.returncode != 0 and "gm_db" not in run.stdout


def test_missing_file_fails(tmp_path):
    run = subprocess.run([sys.executable, "-m", "wakeref.loopfit", str(tmp_path)], cwd=ROOT,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 1
    assert "no return-ratio data" in run.stderr


def test_garbled_file_fails():
    with pytest.raises(FitError, match="not a number"):
        loopfit.read(CASES / "loop_gain_garbled.txt")


def test_short_row_fails(tmp_path):
    path = write(tmp_path / "loop.txt", FREQ, response([complex(-1e3, 0)], []))
    path.write_text(path.read_text() + " 2e8 0.1\n")
    with pytest.raises(FitError, match="expected frequency"):
        loopfit.read(path)


def test_few_points_fail(tmp_path):
    path = write(tmp_path / "loop.txt", FREQ[:5], response([complex(-1e3, 0)], [])[:5])
    with pytest.raises(FitError, match="fewer than"):
        loopfit.read(path)


def test_falling_frequency_fails(tmp_path):
    path = write(tmp_path / "loop.txt", FREQ[::-1], response([complex(-1e3, 0)], []))
    with pytest.raises(FitError, match="rising"):
        loopfit.read(path)
