"""Box-method temperature coefficient"""

import argparse
import sys

import numpy as np

from wakeref.settle import read_table

REFERENCE = 27.0
LOW = 0.0
HIGH = 110.0
SAME = 1e-6


class TcError(ValueError):
    pass


def tc_ppm(temps, volts):
    try:
        temps = np.asarray(temps, dtype=float)
        volts = np.asarray(volts, dtype=float)
    except (TypeError, ValueError):
        raise TcError("temperatures and voltages must be numbers") from None
    if temps.ndim != 1 or volts.ndim != 1:
        raise TcError("temperatures and voltages must be flat lists")
    if temps.size != volts.size:
        raise TcError(f"{temps.size} temperatures but {volts.size} voltages")
    if temps.size < 3:
        raise TcError(f"{temps.size} points, fewer than 3")
    if not (np.all(np.isfinite(temps)) and np.all(np.isfinite(volts))):
        raise TcError("NaN or infinite value in the sweep")

    # Check the coverage of the sweep
    ordered = np.sort(temps)
    if np.any(np.diff(ordered) <= SAME):
        repeated = ordered[1:][np.diff(ordered) <= SAME][0]
        raise TcError(f"temperature {repeated:g} C appears more than once")
    if ordered[0] > LOW + SAME or ordered[-1] < HIGH - SAME:
        raise TcError(
            f"sweep spans {ordered[0]:g} to {ordered[-1]:g} C and must reach {LOW:g} and {HIGH:g} C")
    at_reference = np.nonzero(np.abs(temps - REFERENCE) <= SAME)[0]
    if at_reference.size == 0:
        raise TcError(f"no point at {REFERENCE:g} C")
    v27 = float(volts[at_reference[0]])
    if v27 <= 0:
        raise TcError(f"VREF at {REFERENCE:g} C is {v27:g} V")

    swing = float(volts.max() - volts.min())
    return swing / (v27 * (ordered[-1] - ordered[0])) * 1e6


def read_sweep(path, column=1):
    """Temperatures and one voltage from wrdata pairs or a two-column text."""
    data = read_table(path, TcError)
    width = data.shape[1]
    if width == 2:
        vectors = [data[:, 1]]
    elif width % 2 == 0 and all(np.array_equal(data[:, k], data[:, 0]) for k in range(2, width, 2)):
        vectors = [data[:, k] for k in range(1, width, 2)]
    else:
        raise TcError(f"{path}: {width} columns are neither wrdata pairs nor temperature and voltage")
    if not 1 <= column <= len(vectors):
        raise TcError(f"column {column} is not among the {len(vectors)} saved vectors")
    return data[:, 0], vectors[column - 1]


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m wakeref.tcbox",
        description="Box-method temperature coefficient of VREF from a temperature sweep.")
    parser.add_argument("file", help="ngspice wrdata of a temperature sweep, or temperature and voltage columns")
    parser.add_argument("--column", type=int, default=1, help="vector holding VREF, counted from 1")
    args = parser.parse_args(argv)

    try:
        temps, volts = read_sweep(args.file, args.column)
        tc = tc_ppm(temps, volts)
    except TcError as error:
        print(f"tcbox: {error}", file=sys.stderr)
        return 1

    print(f"tc_ppm = {tc:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
