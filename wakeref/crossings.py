"""Corner crossings"""

import argparse
import math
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
)

# Figure key, heading and format of each column
COLUMNS = (
    ("tc_ppm", "TC (ppm/C)", "{:.1f}"),
    ("psrr_10k_db", "PSRR 10 kHz (dB)", "{:.1f}"),
    ("psrr_dc_db", "PSRR DC (dB)", "{:.1f}"),
    ("loop_db", "Loop gain (dB)", "{:.1f}"),
    ("pm_deg", "PM (deg)", "{:.1f}"),
    ("gm_db", "GM (dB)", "{:.1f}"),
    ("wake_us", "Wake-up (us)", "{:.2f}"),
    ("active_ua", "Active (uA)", "{:.2f}"),
    ("pd_na", "PD (nA)", "{:.2f}"),
)

ERRORS = (ngspice.SimulationError, loopfit.FitError, settle.SettleError, tcbox.TcError, trim.TrimError,
          RuntimeError, ValueError)


def deck(name, environ):
    return macro.plain_deck(macro.ROOT / "bench" / f"{name}.sp", environ)


def measure_tc(crossing, environ, log):
    _, _, tc = macro.measure_tc(environ, lambda text: log(f"{crossing.name} tc: {text}"))
    return {"tc_ppm": tc}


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
    return {"wake_us": settle.settle(time_points, vref, start).seconds * 1e6}


def measure_iq(crossing, environ, log):
    text, _ = deck("iq", environ)
    return {"active_ua": ngspice.value(text, "active_ua"), "pd_na": ngspice.value(text, "pd_na")}


# Longest first, so that the two workers finish together
BENCHES = {"tc": measure_tc, "wake": measure_wake, "iq": measure_iq, "loop": measure_loop, "psrr": measure_psrr}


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


def cell(value, form):
    if value is None or not math.isfinite(value):
        return FAILED
    return form.format(value)


def table(crossings, figures, columns=COLUMNS):
    head = ["Crossing", "Transistors", "R and C", "Temp (C)", "VDD (V)"] + [heading for _, heading, _ in columns]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for crossing in crossings:
        row = [crossing.name, crossing.process, crossing.passives, f"{crossing.temp:g}", f"{crossing.vdd:.2f}"]
        row += [cell(figures[crossing.name].get(key), form) for key, _, form in columns]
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
        columns = tuple(column for column in COLUMNS if column[0] != "tc_ppm")

    started = time.monotonic()
    figures, failures = run(chosen, benches)
    print(table(chosen, figures, columns))

    # Any cell without a figure fails the run, whatever the bench said
    missing = [(name, key) for name in figures for key, _, _ in columns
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
