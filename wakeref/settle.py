"""VREF settling time"""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
STRAY = re.compile(r"[^0-9eE+\-. ]")
MIN_SAMPLES = 10


class SettleError(ValueError):
    pass


@dataclass(frozen=True)
class Settling:
    seconds: float
    final: float
    exit: float
    peak: float
    overshoot_mv: float


def read_table(path, error=SettleError):
    """Rows of numbers from a text file, with an optional line of names on top."""
    try:
        text = Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as problem:
        raise error(f"cannot read {path}: {problem}") from None

    lines = [(number, line.replace(",", " ").split())
             for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise error(f"{path} is empty")

    # Skip a line of vector names
    if not any(NUMBER.fullmatch(word) for word in lines[0][1]):
        width = len(lines[0][1])
        lines = lines[1:]
        if lines and len(lines[0][1]) != width:
            raise error(f"{path}: the line of names does not match the columns")
    if len(lines) < 2:
        raise error(f"{path} holds {len(lines)} rows of numbers, too few for a trace")

    # Check every line of a large file at once, and look for the culprit only on failure
    width = len(lines[0][1])
    words = [word for _, row in lines for word in row]
    if all(len(row) == width for _, row in lines) and not STRAY.search(" ".join(words)):
        try:
            return np.array(words, dtype=float).reshape(len(lines), width)
        except ValueError:
            pass
    for number, row in lines:
        if not all(NUMBER.fullmatch(word) for word in row):
            raise error(f"{path} line {number}: not a row of numbers: {' '.join(row)[:60]}")
        if len(row) != width:
            raise error(f"{path} line {number}: {len(row)} columns where {width} were expected")
    raise error(f"{path}: unreadable numbers")


def read_wrdata(path):
    data = read_table(path)
    width = data.shape[1]
    if width < 2 or width % 2:
        raise SettleError(f"{path}: {width} columns, but wrdata writes pairs of scale and value")

    # Check that every vector shares the first scale
    time = data[:, 0]
    for column in range(2, width, 2):
        if not np.array_equal(data[:, column], time):
            raise SettleError(f"{path}: scale column {column + 1} differs from the first")
    return time, [data[:, column] for column in range(1, width, 2)]


def _trace(time, values, what="VREF"):
    try:
        time = np.asarray(time, dtype=float)
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise SettleError(f"{what} trace is not numeric") from None
    if time.ndim != 1 or values.ndim != 1:
        raise SettleError(f"{what} trace must be one-dimensional")
    if time.size != values.size:
        raise SettleError(f"{what} trace has {values.size} values for {time.size} time points")
    if time.size < MIN_SAMPLES:
        raise SettleError(f"{what} trace has {time.size} samples, fewer than {MIN_SAMPLES}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise SettleError(f"{what} trace holds NaN or infinite values")
    if np.any(np.diff(time) <= 0):
        index = int(np.nonzero(np.diff(time) <= 0)[0][0])
        raise SettleError(
            f"time is not strictly increasing at t = {time[index]:.9g} s "
            "(write wrdata after 'set numdgt=12' to keep close steps apart)")
    return time, values


def crossing(time, values, level, falling):
    """First instant at which a trace crosses a level in the given direction."""
    time, values = _trace(time, values, "trigger")
    if not math.isfinite(level):
        raise SettleError(f"trigger level must be finite, got {level!r}")

    if falling:
        hits = np.nonzero((values[:-1] > level) & (values[1:] <= level))[0]
    else:
        hits = np.nonzero((values[:-1] < level) & (values[1:] >= level))[0]
    if hits.size == 0:
        edge = "falls" if falling else "rises"
        raise SettleError(f"trigger never {edge} through {level:g} V")

    index = hits[0]
    slope = (time[index + 1] - time[index]) / (values[index + 1] - values[index])
    return float(time[index] + (level - values[index]) * slope)


def projected_drift(time, vref, t0, exit, final, start):
    """Distance from the final value of the trend line of the end of the run, carried on for as long again as
    the run lasted after t0.

    The line is fitted over the later half of the time inside the band, or over the averaging window from
    start if that is longer, so that a ripple inside the band does not read as a trend.
    """
    begin = min(start, exit + 0.5 * (time[-1] - exit))
    section = time >= begin
    offset = time[section] - time[-1]
    slope, intercept = np.polyfit(offset, vref[section], 1)
    return float(slope * (time[-1] - t0) + intercept - final)


def settle(time, vref, t0, band=3e-3, expect=0.6, tolerance=0.05, window=0.05):
    time, vref = _trace(time, vref)
    if not band > 0 or not tolerance >= 0 or not 0 < window < 1:
        raise SettleError("band, tolerance and window must be positive and the window below 1")
    if t0 is None or not math.isfinite(t0) or not time[0] <= t0 <= time[-1]:
        raise SettleError(f"t0 = {t0!r} s lies outside the run, {time[0]:g} to {time[-1]:g} s")

    # Average the end of the run
    start = time[-1] - window * (time[-1] - time[0])
    tail = vref[time >= start]
    if tail.size < 2:
        raise SettleError(f"only {tail.size} sample in the last {window:.0%} of the run")
    final = float(tail.mean())

    # Refuse a stalled or still moving reference
    if abs(final - expect) > tolerance:
        raise SettleError(
            f"final VREF {final:.4f} V is not within {expect:g} V +- {tolerance * 1e3:g} mV")
    spread = float(np.ptp(tail))
    if spread > band:
        raise SettleError(
            f"VREF still moves {spread * 1e3:.2f} mV in the last {window:.0%} of the run, "
            f"more than the {band * 1e3:g} mV band")

    # Find the last exit from the band
    outside = np.nonzero(np.abs(vref - final) > band)[0]
    if outside.size == 0:
        exit = float(time[0])
    else:
        index = outside[-1]
        if index + 1 >= time.size:
            raise SettleError("VREF ends outside the band")
        level = final + math.copysign(band, vref[index] - final)
        slope = (time[index + 1] - time[index]) / (vref[index + 1] - vref[index])
        exit = float(time[index] + (level - vref[index]) * slope)

    # Refuse a slow drift that a short run hides from the spread check
    drift = projected_drift(time, vref, t0, exit, final, start)
    if abs(drift) > band:
        raise SettleError(
            f"VREF still drifts: the trend of the end of the run reaches {drift * 1e3:+.2f} mV from the final "
            f"value at {(2 * time[-1] - t0) * 1e6:.4g} us, outside the {band * 1e3:g} mV band")

    # Take the peak from t0 on, counting the value at t0 itself
    peak = max(float(np.interp(t0, time, vref)), float(vref[time >= t0].max(initial=-math.inf)))
    overshoot = max(0.0, peak - final) * 1e3
    return Settling(max(0.0, exit - t0), final, exit, peak, overshoot)


def _vector(columns, number, what):
    if not 1 <= number <= len(columns):
        raise SettleError(f"{what} column {number} is not among the {len(columns)} saved vectors")
    return columns[number - 1]


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m wakeref.settle",
        description="Settling time of VREF from an ngspice wrdata file. "
                    "Columns count the saved vectors from 1, not the scale columns.")
    parser.add_argument("file", help="ngspice wrdata file")
    parser.add_argument("--column", type=int, default=1, help="vector holding VREF")
    start = parser.add_mutually_exclusive_group(required=True)
    start.add_argument("--t0", type=float, help="start instant in seconds")
    start.add_argument("--trigger-column", type=int, help="vector whose crossing starts the count")
    parser.add_argument("--level", type=float, help="trigger level in volts")
    edge = parser.add_mutually_exclusive_group()
    edge.add_argument("--falling", action="store_true", help="trigger on a falling crossing")
    edge.add_argument("--rising", action="store_true", help="trigger on a rising crossing")
    parser.add_argument("--band", type=float, default=3e-3, help="half width of the band in volts")
    parser.add_argument("--expect", type=float, default=0.6, help="expected final VREF in volts")
    parser.add_argument("--tolerance", type=float, default=0.05, help="allowed final VREF error in volts")
    parser.add_argument("--window", type=float, default=0.05, help="share of the run averaged for the final value")
    args = parser.parse_args(argv)

    if args.trigger_column is not None:
        if args.level is None or not (args.falling or args.rising):
            parser.error("--trigger-column needs --level and either --falling or --rising")
    elif args.level is not None or args.falling or args.rising:
        parser.error("--level, --falling and --rising go with --trigger-column")

    try:
        time, columns = read_wrdata(args.file)
        vref = _vector(columns, args.column, "VREF")
        if args.t0 is not None:
            t0 = args.t0
        else:
            trigger = _vector(columns, args.trigger_column, "trigger")
            t0 = crossing(time, trigger, args.level, args.falling)
        result = settle(time, vref, t0, band=args.band, expect=args.expect,
                        tolerance=args.tolerance, window=args.window)
    except SettleError as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1

    print(f"settle_us = {result.seconds * 1e6:.4f}")
    print(f"vref_final = {result.final:.6f}")
    print(f"vref_peak = {result.peak:.6f}")
    print(f"overshoot_mv = {result.overshoot_mv:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
