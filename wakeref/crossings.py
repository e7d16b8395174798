"""Corner crossings"""

import argparse
import math
import re
import shutil
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

from wakeref import loopfit, macro, ngspice, settle, tcbox, trim

FOLDER = macro.ROOT / "build" / "crossings"
WORKERS = 2
TEMPS = (0, 110)
SUPPLIES = (1.62, 1.98)
SHAPE_TEMPS = (0, 55, 110)
SHAPE_KEYS = tuple(f"shape_{temp}c_mv" for temp in SHAPE_TEMPS)
RAMP_SECONDS = 1e-6
FAILED = "**failed**"


@dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    passives: str
    temp: float
    vdd: float

    def environ(self, bench_name):
        return {"CORNER": self.process, "RES": self.passives, "CAP": self.passives,
                "TEMP": f"{self.temp:g}", "VDD": f"{self.vdd:g}",
                "SIGNOFF_DIR": str(FOLDER / self.name / bench_name)}


CROSSINGS = (
    Crossing("tt", "tt", "nom", 27, 1.8),
    Crossing("ss_cold_low", "ss", "high", 0, 1.62),
    Crossing("ss_cold_high", "ss", "high", 0, 1.98),
    Crossing("ff_hot_low", "ff", "low", 110, 1.62),
    # Place both passive crossings at 110 C and 1.62 V, where a run with --ends gives each its lowest PSRR
    Crossing("ss_low_rc", "ss", "low", 110, 1.62),
    Crossing("ff_high_rc", "ff", "high", 110, 1.62),
    # Process skews
    Crossing("sf_cold_low", "sf", "high", 0, 1.62),
    Crossing("sf_hot_high", "sf", "high", 110, 1.98),
    Crossing("fs_hot_high", "fs", "low", 110, 1.98),
    Crossing("fs_cold_low", "fs", "low", 0, 1.62),
)

# Figure keys, heading and format of each column
COLUMNS = (
    (("tc_ppm",), "TC (ppm/C)", "{:.1f}"),
    (SHAPE_KEYS, "VREF at 0 / 55 / 110 C from 27 C (mV)", "{:+.2f}"),
    (("psrr_10k_db",), "PSRR 10 kHz (dB)", "{:.1f}"),
    (("psrr_dc_db",), "PSRR DC (dB)", "{:.1f}"),
    (("loop_db",), "Loop gain (dB)", "{:.1f}"),
    (("pm_deg",), "PM (deg)", "{:.1f}"),
    (("gm_db",), "GM (dB)", "{:.1f}"),
    (("wake_us",), "Wake-up (us)", "{:.2f}"),
    (("wake_overshoot_mv",), "Wake overshoot (mV)", "{:.2f}"),
    (("ramp_us",), "Start-up 1 us ramp (us)", "{:.2f}"),
    (("active_ua",), "Active (uA)", "{:.2f}"),
    (("pd_na",), "PD (nA)", "{:.2f}"),
)
TC_KEYS = ("tc_ppm", *SHAPE_KEYS)

ERRORS = (ngspice.SimulationError, loopfit.FitError, settle.SettleError, tcbox.TcError, trim.TrimError,
          RuntimeError, ValueError)


def deck(name, environ):
    return macro.plain_deck(macro.ROOT / "bench" / f"{name}.sp", environ)


def measure_tc(crossing, environ, log):
    _, volts, tc = macro.measure_tc(environ, lambda text: log(f"{crossing.name} tc: {text}"))
    by_temp = dict(zip(macro.TEMPERATURES, volts))
    shape = {key: (by_temp[temp] - by_temp[27]) * 1e3 for key, temp in zip(SHAPE_KEYS, SHAPE_TEMPS)}
    return {"tc_ppm": tc, **shape}


def measure_psrr(crossing, environ, log):
    text, _ = deck("psrr", environ)
    return {"psrr_10k_db": ngspice.value(text, "psrr_10k_db"), "psrr_dc_db": ngspice.value(text, "psrr_dc_db")}


def measure_loop(crossing, environ, log):
    _, folder = deck("loop", environ)
    freq, ratio = loopfit.read(folder / "loop_gain.txt")
    _, margin = loopfit.crossover(freq, ratio)
    _, gain = loopfit.gain_margin(freq, ratio)
    return {"loop_db": 20 * math.log10(abs(ratio[0])), "pm_deg": margin, "gm_db": gain}


def measure_wake(crossing, environ, log):
    _, folder = deck("wake", environ)
    time_points, (vref, pd) = settle.read_wrdata(folder / "wake.txt")
    start = settle.crossing(time_points, pd, crossing.vdd / 2, falling=True)
    result = settle.settle(time_points, vref, start)
    return {"wake_us": result.seconds * 1e6, "wake_overshoot_mv": result.overshoot_mv}


def ramp_seconds(path=macro.ROOT / "bench" / "ramp.sp"):
    """Rise time of the supply that the ramp deck sets for itself."""
    match = re.search(r"(?im)^\.param\s+tramp\s*=\s*([0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)\s*$", path.read_text())
    if not match:
        raise ValueError(f"{path.name} sets no plain value of tramp")
    return float(match[1]) * {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}[match[2].lower()]


def measure_ramp(crossing, environ, log):
    # Refuse a deck whose own ramp is not the 1 us of the column, because a plain deck run cannot set tramp
    tramp = ramp_seconds()
    if not math.isclose(tramp, RAMP_SECONDS):
        raise ValueError(f"the ramp deck rises in {tramp:g} s, not {RAMP_SECONDS:g} s")
    _, folder = deck("ramp", environ)
    time_points, (vref,) = settle.read_wrdata(folder / "ramp.txt")

    # Count from VDD reaching 1.62 V, as the ramp bench of the sign-off does
    start = tramp * 1.62 / crossing.vdd
    return {"ramp_us": settle.settle(time_points, vref, start).seconds * 1e6}


def measure_iq(crossing, environ, log):
    text, _ = deck("iq", environ)
    return {"active_ua": ngspice.value(text, "active_ua"), "pd_na": ngspice.value(text, "pd_na")}


# Longest first, so that the two workers finish together
BENCHES = {"tc": measure_tc, "wake": measure_wake, "ramp": measure_ramp, "iq": measure_iq, "loop": measure_loop,
           "psrr": measure_psrr}


class Progress:
    def __init__(self, total):
        self.total = total
        self.done = 0
        self.lock = threading.Lock()

    def log(self, text):
        with self.lock:
            print(text, file=sys.stderr, flush=True)

    def finish(self, text):
        with self.lock:
            self.done += 1
            print(f"[{self.done:2}/{self.total}] {text}", file=sys.stderr, flush=True)


def run_one(crossing, bench_name, progress):
    """Figures of one bench at one crossing, or the error that stopped it."""
    environ = crossing.environ(bench_name)

    # Start from an empty folder, so that no file of an earlier run is read
    shutil.rmtree(environ["SIGNOFF_DIR"], ignore_errors=True)

    started = time.monotonic()
    progress.log(f"{crossing.name} {bench_name}: started")
    try:
        figures = BENCHES[bench_name](crossing, environ, progress.log)
    except ERRORS as error:
        progress.finish(f"{crossing.name} {bench_name}: FAILED after {time.monotonic() - started:.0f} s: {error}")
        return bench_name, f"{type(error).__name__}: {error}"
    shown = ", ".join(f"{key} {value:.4g}" for key, value in figures.items())
    progress.finish(f"{crossing.name} {bench_name}: {shown} ({time.monotonic() - started:.0f} s)")
    return bench_name, figures


def run(crossings, benches=tuple(BENCHES)):
    """Figures of every crossing by name, and the failures as (crossing, bench, message)."""
    jobs = [(crossing, name) for name in benches for crossing in crossings]
    progress = Progress(len(jobs))
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [(crossing, pool.submit(run_one, crossing, name, progress)) for crossing, name in jobs]
        outcomes = [(crossing, future.result()) for crossing, future in futures]

    figures = {crossing.name: {} for crossing in crossings}
    failures = []
    for crossing, (bench_name, outcome) in outcomes:
        if isinstance(outcome, dict):
            figures[crossing.name].update(outcome)
        else:
            failures.append((crossing.name, bench_name, outcome))
    return figures, failures


def cell(values, form):
    if any(value is None or not math.isfinite(value) for value in values):
        return FAILED
    return " / ".join(form.format(value) for value in values)


def table(crossings, figures, columns=COLUMNS):
    head = ["Crossing", "Transistors", "R and C", "Temp (C)", "VDD (V)"] + [heading for _, heading, _ in columns]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for crossing in crossings:
        row = [crossing.name, crossing.process, crossing.passives, f"{crossing.temp:g}", f"{crossing.vdd:.2f}"]
        row += [cell([figures[crossing.name].get(key) for key in keys], form) for keys, _, form in columns]
        lines.append("| " + " | ".join(row) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m wakeref.crossings",
                                     description="Short benches of the macro at the crossings of the corners")
    known = [crossing.name for crossing in CROSSINGS]
    parser.add_argument("crossing", nargs="*", help=f"crossings to run ({', '.join(known)}), all by default")
    parser.add_argument("--ends", action="store_true",
                        help="run each crossing's process and passives at every end of the temperature and supply "
                             "ranges instead of its own point, without the TC sweep")
    args = parser.parse_args(argv)
    unknown = sorted(set(args.crossing) - set(known))
    if unknown:
        parser.error(f"unknown crossing {', '.join(unknown)}; the crossings are {', '.join(known)}")
    chosen = [crossing for crossing in CROSSINGS if not args.crossing or crossing.name in args.crossing]
    benches, columns = tuple(BENCHES), COLUMNS
    if args.ends:
        # Drop repeats, as two crossings can share their process and passives
        chosen = list(dict.fromkeys(
            Crossing(f"{crossing.process}_{crossing.passives}_rc_{temp}c_{vdd:g}v", crossing.process,
                     crossing.passives, temp, vdd)
            for crossing in chosen for temp in TEMPS for vdd in SUPPLIES))
        benches = tuple(name for name in BENCHES if name != "tc")
        columns = tuple(column for column in COLUMNS if not set(column[0]) & set(TC_KEYS))

    started = time.monotonic()
    figures, failures = run(chosen, benches)
    print(table(chosen, figures, columns))

    # Any cell without a figure fails the run, whatever the bench said
    missing = [(name, key) for name in figures for keys, _, _ in columns for key in keys
               if figures[name].get(key) is None or not math.isfinite(figures[name][key])]
    if failures:
        print()
        for name, bench_name, message in failures:
            print(f"- {name}, {bench_name}: {message}")
    print(f"{len(chosen)} crossings in {time.monotonic() - started:.0f} s, {len(missing)} cells without a figure",
          file=sys.stderr)
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
