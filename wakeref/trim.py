"""Reference trim code"""

import argparse
import math
import numbers
import re
import sys

TARGET = 0.6
MID_CODE = 16
STEPS = 231
CODES = range(32)

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class TrimError(ValueError):
    pass


def round_half_up(x):
    # Add 1e-9 because a V16 that lies exactly on a half step lands a hair
    # below the half after the division, and must still round up.
    return math.floor(x + 0.5 + 1e-9)


def _voltage(v16):
    if v16 is None or isinstance(v16, bool) or not isinstance(v16, numbers.Real):
        raise TrimError(f"V16 must be a number of volts, got {v16!r}")
    v16 = float(v16)
    if not math.isfinite(v16) or v16 <= 0:
        raise TrimError(f"V16 must be a positive finite voltage, got {v16!r}")
    return v16


def code_for(v16):
    v16 = _voltage(v16)
    steps = STEPS * (TARGET / v16 - 1)
    if not math.isfinite(steps):
        raise TrimError(f"V16 = {v16!r} V is out of reach of the trim")
    code = MID_CODE + round_half_up(steps)
    if code not in CODES:
        raise TrimError(
            f"V16 = {v16:.6f} V needs trim code {code}, outside {CODES[0]} to {CODES[-1]}")
    return code


def predicted(v16, code):
    v16 = _voltage(v16)
    if isinstance(code, bool) or not isinstance(code, numbers.Integral) or code not in CODES:
        raise TrimError(f"trim code must be an integer from {CODES[0]} to {CODES[-1]}, got {code!r}")
    return v16 * (1 + (int(code) - MID_CODE) / STEPS)


def error_mv(vref):
    if vref is None or isinstance(vref, bool) or not isinstance(vref, numbers.Real):
        raise TrimError(f"VREF must be a number of volts, got {vref!r}")
    if not math.isfinite(vref):
        raise TrimError(f"VREF must be finite, got {vref!r}")
    return (float(vref) - TARGET) * 1000


def read_value(text, name):
    if not isinstance(text, str):
        raise TrimError("no simulator output to read")
    if not name or not isinstance(name, str):
        raise TrimError(f"bad figure name {name!r}")
    key = re.escape(name)

    # Reject a measure that ngspice reports as failed
    failures = [
        line.strip() for line in text.splitlines()
        if re.search(rf"^\s*\.?meas\w*\s+\w+\s+{key}\b.*\bfailed", line, re.I)
        or re.search(rf"\berror:\s*measure\s+{key}\b", line, re.I)
    ]
    if failures:
        raise TrimError(f"measure {name} failed: {failures[0]}")

    # Collect every value printed under the name
    found = re.findall(rf"^[ \t]*{key}[ \t]*=[ \t]*(\S*)", text, re.I | re.M)
    if not found:
        raise TrimError(f"no figure {name} in the simulator output")
    values = set()
    for word in found:
        if word.lower().startswith("failed"):
            raise TrimError(f"measure {name} failed")
        if not re.fullmatch(NUMBER, word):
            raise TrimError(f"figure {name} is not a number: {word!r}")
        values.add(float(word))
    if len(values) > 1:
        listed = ", ".join(f"{value:g}" for value in sorted(values))
        raise TrimError(f"figure {name} has different values: {listed}")
    return values.pop()


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m wakeref.trim",
        description="Trim code and predicted error from the code-16 VREF in an ngspice log.")
    parser.add_argument("--log", required=True, help="ngspice output holding the code-16 VREF")
    parser.add_argument("--name", default="vref16", help="name of the code-16 VREF figure")
    args = parser.parse_args(argv)

    try:
        try:
            with open(args.log, encoding="utf-8", errors="replace") as file:
                text = file.read()
        except OSError as error:
            raise TrimError(f"cannot read {args.log}: {error.strerror}") from None
        v16 = read_value(text, args.name)
        code = code_for(v16)
        trimmed = error_mv(predicted(v16, code))
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    print(f"code = {code}")
    print(f"predicted_mv = {trimmed:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
