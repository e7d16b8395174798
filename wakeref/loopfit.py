"""Pole and zero table of the reference loop

The loop bench runs two AC analyses at the operating point: a voltage and a
current injection at the amplifier output. From them it writes the return
ratio T(f) (double injection) and the closed-loop impedance at G (the current
injection alone, with the loop closed).

The open-loop figures come from T by interpolation between the points: DC
return ratio, unity-gain frequency and phase margin, and the gain margin. The
gain margin is the least of -20 log10|T| over every frequency where the
unwrapped phase passes an odd multiple of -180 degrees, falling or rising, so
a phase that dips below -180 degrees and comes back is judged at the worse of
its crossings. A phase that never reaches -180 degrees in the sweep is an
error, not an infinite margin.

The closed-loop poles and zeros come from a vector fit of the impedance at G
(Gustavsen and Semlyen, "Rational approximation of frequency domain responses
by vector fitting", IEEE Transactions on Power Delivery, 1999): partial
fractions over a set of poles, whose poles are moved each pass to the zeros of
a weight function fitted with them, and kept in the left half-plane, as the
closed loop is stable (the wake and ramp transients settle). The error is made
relative by weighting each point by 1/|Z|. The fewest poles whose fit stays
within the tolerance over the whole sweep are kept; none within it is an
error, not a table.
"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from wakeref import kit, macro, ngspice

POLES = range(1, 9)
TOL_DB = 0.25
TOL_DEG = 1.5
PASSES = 20
MIN_POINTS = 20


class FitError(RuntimeError):
    pass


def read(path):
    """Frequency and complex return ratio from a wrdata file: frequency, real, imaginary."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"no return-ratio data at {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3:
            raise FitError(f"{path}:{number}: expected frequency, real and imaginary, got {line.strip()!r}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise FitError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    data = np.array(rows)
    if len(data) < MIN_POINTS:
        raise FitError(f"{path}: {len(data)} points, fewer than {MIN_POINTS}")
    if not np.all(np.isfinite(data)):
        raise FitError(f"{path}: a value is not finite")
    freq = data[:, 0]
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise FitError(f"{path}: frequencies are not positive and rising")
    return freq, data[:, 1] + 1j * data[:, 2]


def basis(s, poles):
    """Real basis of partial fractions: one column for a real pole, two for a complex pair (upper pole given)."""
    columns = []
    for pole in poles:
        if pole.imag == 0:
            columns.append(1 / (s - pole.real))
        else:
            columns.append(1 / (s - pole) + 1 / (s - pole.conjugate()))
            columns.append(1j / (s - pole) - 1j / (s - pole.conjugate()))
    return np.array(columns).T


def solve(matrix, target, weight):
    """Weighted real least squares of a complex system, with its columns scaled to unit norm."""
    stacked = np.vstack([(matrix * weight[:, None]).real, (matrix * weight[:, None]).imag])
    norms = np.linalg.norm(stacked, axis=0)
    norms[norms == 0] = 1
    rhs = np.concatenate([(target * weight).real, (target * weight).imag])
    solution, *_ = np.linalg.lstsq(stacked / norms, rhs, rcond=None)
    return solution / norms


def relocate(poles, sigma):
    """Zeros of the weight function sigma = 1 + sum of its residues over the poles: the next poles."""
    size = sum(1 if pole.imag == 0 else 2 for pole in poles)
    state, gain = np.zeros((size, size)), np.zeros(size)
    row = 0
    for pole in poles:
        if pole.imag == 0:
            state[row, row], gain[row] = pole.real, 1
            row += 1
        else:
            state[row:row + 2, row:row + 2] = [[pole.real, pole.imag], [-pole.imag, pole.real]]
            gain[row] = 2
            row += 2
    found = np.linalg.eigvals(state - np.outer(gain, sigma))
    return tidy(found)


def once(roots, tolerance):
    """Each real root once (imaginary part below tolerance times its size) and each complex pair by its upper member."""
    real = [complex(root.real, 0) for root in roots if abs(root.imag) <= tolerance * abs(root)]
    upper = [root for root in roots if root.imag > tolerance * abs(root)]
    return sorted(real + upper, key=abs)


def tidy(found):
    """Stable poles, each real one once and each complex pair by its upper member."""
    return once([complex(-abs(root.real), root.imag) for root in found], 1e-9)


def vector_fit(s, ratio, count):
    """Stable poles and the partial-fraction residues and constant of a fit with count poles (s normalised)."""
    top = abs(s[-1])
    bottom = abs(s[0])
    spread = np.logspace(math.log10(bottom), math.log10(top), count // 2 + count % 2 + 1)[1:]
    poles = [complex(-bottom / 2, 0)] if count % 2 else []
    poles += [complex(-beta / 100, beta) for beta in spread[: count // 2]]
    weight = 1 / np.abs(ratio)
    for _ in range(PASSES):
        phi = basis(s, poles)
        matrix = np.hstack([phi, np.ones((len(s), 1)), -ratio[:, None] * phi])
        solution = solve(matrix, ratio, weight)
        poles = relocate(poles, solution[phi.shape[1] + 1:])
    phi = basis(s, poles)
    solution = solve(np.hstack([phi, np.ones((len(s), 1))]), ratio, weight)
    return poles, solution[:-1], solution[-1]


def expand(poles):
    return [pole for pole in poles for pole in ((pole,) if pole.imag == 0 else (pole, pole.conjugate()))]


def rational(poles, residues, constant):
    """Numerator and denominator polynomials (falling powers, normalised s) of the partial-fraction form."""
    denominator = np.real(np.poly(expand(poles)))
    numerator = constant * denominator
    column = 0
    for pole in poles:
        if pole.imag == 0:
            rest = np.real(np.poly(expand([p for p in poles if p is not pole])))
            numerator = np.polyadd(numerator, residues[column] * rest)
            column += 1
        else:
            others = np.poly(expand([p for p in poles if p is not pole]))
            pair = residues[column] + 1j * residues[column + 1]
            term = np.polyadd(pair * np.poly([pole.conjugate()]), pair.conjugate() * np.poly([pole]))
            numerator = np.polyadd(numerator, np.real(np.polymul(term, others)))
            column += 2
    return numerator, denominator


def errors(model, ratio):
    """Worst magnitude error in dB and worst phase error in degrees."""
    gain = np.max(np.abs(20 * np.log10(np.abs(model) / np.abs(ratio))))
    phase = np.max(np.abs(np.degrees(np.angle(model / ratio))))
    return float(gain), float(phase)


def roots_hz(polynomial, w0):
    """Roots of a polynomial in normalised s (falling powers) as s/2pi in Hz, each pair once."""
    polynomial = np.trim_zeros(np.asarray(polynomial, dtype=float), "f")
    if len(polynomial) < 2:
        return []
    scale = w0 / (2 * math.pi)
    return once([root * scale for root in np.roots(polynomial)], 1e-6)


def fit(freq, ratio):
    """The fit with the fewest stable poles within tolerance: its poles and zeros in Hz, and its error."""
    freq = np.asarray(freq, dtype=float)
    ratio = np.asarray(ratio, dtype=complex)
    if np.any(ratio == 0):
        raise FitError("the response is zero at some frequency")
    w0 = 2 * math.pi * math.sqrt(freq[0] * freq[-1])
    s = 2j * math.pi * freq / w0
    tried = []
    for count in POLES:
        poles, residues, constant = vector_fit(s, ratio, count)
        numerator, denominator = rational(poles, residues, constant)
        model = np.polyval(numerator, s) / np.polyval(denominator, s)
        gain, phase = errors(model, ratio)
        tried.append(f"{count} poles: {gain:.2f} dB, {phase:.2f} deg")
        if gain <= TOL_DB and phase <= TOL_DEG:
            return {
                "dc": float(np.real(numerator[-1] / denominator[-1])),
                "poles": roots_hz(denominator, w0),
                "zeros": roots_hz(numerator, w0),
                "error_db": gain,
                "error_deg": phase,
            }
    raise FitError(f"no fit of up to {max(POLES)} stable poles is within {TOL_DB} dB and "
                   f"{TOL_DEG} degrees; tried " + "; ".join(tried))


def first_fall(freq, falling, level, other):
    """Frequency where falling first drops through level, and other there, by log interpolation."""
    for index in range(len(freq) - 1):
        if falling[index] > level >= falling[index + 1] or falling[index] >= level > falling[index + 1]:
            share = (falling[index] - level) / (falling[index] - falling[index + 1])
            log_f = math.log10(freq[index]) + share * math.log10(freq[index + 1] / freq[index])
            return 10 ** log_f, other[index] + share * (other[index + 1] - other[index])
    return None


def bode(ratio):
    """Magnitude in dB and unwrapped phase in degrees."""
    return 20 * np.log10(np.abs(ratio)), np.degrees(np.unwrap(np.angle(ratio)))


def crossover(freq, ratio):
    """Unity-gain frequency and phase margin."""
    magnitude, phase = bode(ratio)
    found = first_fall(freq, magnitude, 0.0, phase)
    if found is None:
        raise FitError("the return ratio does not cross 0 dB in the sweep")
    return found[0], 180 + found[1]


def phase_crossings(freq, ratio):
    """Frequency and magnitude in dB at each pass of the unwrapped phase through an odd multiple of 180 degrees."""
    magnitude, phase = bode(ratio)
    log_f = np.log10(freq)

    # Take points that sit on a level as they are, and interpolate the passes between points
    found = [(freq[index], magnitude[index]) for index in range(len(freq)) if (phase[index] - 180) % 360 == 0]
    for index in range(len(freq) - 1):
        start, end = phase[index], phase[index + 1]
        for turn in range(math.floor((min(start, end) - 180) / 360) + 1, math.ceil((max(start, end) - 180) / 360)):
            share = (180 + 360 * turn - start) / (end - start)
            found.append((10 ** (log_f[index] + share * (log_f[index + 1] - log_f[index])),
                          magnitude[index] + share * (magnitude[index + 1] - magnitude[index])))
    return sorted(found)


def gain_margin(freq, ratio):
    """Worst gain margin in dB over the phase crossings of -180 degrees, and the frequency of that crossing."""
    found = phase_crossings(freq, ratio)
    if not found:
        raise FitError("the phase of the return ratio does not reach -180 degrees in the sweep")
    f180, magnitude = max(found, key=lambda crossing: crossing[1])
    if not math.isfinite(magnitude):
        raise FitError(f"the return ratio has no finite magnitude at {f180:.4g} Hz, where its phase is -180 degrees")
    return float(f180), float(-magnitude)


def describe(root):
    """One root: a real one by its frequency and half-plane, a complex pair by its natural frequency and Q."""
    if root.imag == 0:
        side = "LHP" if root.real < 0 else "RHP"
        return f"{abs(root.real):.3g} Hz {side}"
    natural = abs(root)
    return f"pair {natural:.3g} Hz Q {natural / (-2 * root.real):.2f}"


def table(loop, closed):
    """Open-loop figures from the return ratio, and the closed-loop poles and zeros at G.

    loop and closed are (frequency, complex response) of the return ratio and of
    the closed-loop impedance at G; the fitted roots above ten times the top of
    the sweep are left out, as the sweep cannot place them.
    """
    unity, margin = crossover(*loop)
    f180, gain = gain_margin(*loop)
    result = fit(*closed)
    limit = 10 * closed[0][-1]
    lines = [f"dc_return_db = {20 * math.log10(abs(loop[1][0])):.2f}",
             f"ugf_hz = {unity:.4g}",
             f"pm_deg = {margin:.2f}",
             f"f180_hz = {f180:.4g}",
             f"gm_db = {gain:.2f}",
             f"fit_error_db = {result['error_db']:.3f}",
             f"fit_error_deg = {result['error_deg']:.3f}"]
    lines += [f"pole_{index} = {describe(root)}"
              for index, root in enumerate([r for r in result["poles"] if abs(r) <= limit], 1)]
    lines += [f"zero_{index} = {describe(root)}"
              for index, root in enumerate([r for r in result["zeros"] if abs(r) <= limit], 1)]
    return "\n".join(lines)


def run_corner(corner):
    """Run the loop bench at one corner and return the path of its return-ratio data."""
    folder = Path(macro.ROOT / "build" / "poles" / corner)
    folder.mkdir(parents=True, exist_ok=True)
    data = folder / "loop_gain.txt", folder / "closed_g.txt"
    for path in data:
        if path.exists():
            path.unlink()
    os.environ.update(CORNER=corner, SIGNOFF_DIR=str(folder))
    macro.run_deck(macro.ROOT / "bench" / "loop.sp", stream=sys.stderr)
    return data


def print_margins(path):
    """Gain margin lines of one return-ratio file, or the error on stderr and status 1."""
    try:
        f180, gain = gain_margin(*read(path))
    except FitError as error:
        print(f"loopfit: {error}", file=sys.stderr)
        return 1
    print(f"gm_db = {gain:.2f}")
    print(f"f180_hz = {f180:.4g}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m wakeref.loopfit",
                                     description="Pole and zero table of the reference loop")
    parser.add_argument("corner", nargs="*", help="a corner to run (tt, ss, ff), or a folder that holds loop_gain.txt and closed_g.txt")
    parser.add_argument("--margins", metavar="FILE",
                        help="print only the gain margin and its frequency, from a return-ratio file of the loop bench")
    args = parser.parse_args(argv)
    if args.margins is not None:
        if args.corner:
            parser.error("--margins takes no corner or folder")
        return print_margins(args.margins)
    if not args.corner:
        parser.error("give a corner or a folder, or --margins FILE")

    status = 0
    for corner in args.corner:
        print(f"# {corner}")
        try:
            paths = run_corner(corner) if corner in kit.CORNERS else (Path(corner) / "loop_gain.txt", Path(corner) / "closed_g.txt")
            print(table(read(paths[0]), read(paths[1])))
        except (FitError, ngspice.SimulationError, RuntimeError) as error:
            print(f"loopfit {corner}: {error}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
