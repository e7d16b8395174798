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
SAMPLES = tuple(range(1, 31))


@dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    passives: str
    temp: float
    vdd: float

    def label(self, seed=None):
        return self.name if seed is None else f"{self.name} sample {seed}"

    def environ(self, bench_name, seed=None):
        folder = bench_name if seed is None else f"{bench_name}_sample_{seed}"
        environ = {"CORNER": self.process, "RES": self.passives, "CAP": self.passives,
                   "TEMP": f"{self.temp:g}", "VDD": f"{self.vdd:g}", "SIGNOFF_DIR": str(FOLDER / self.name / folder)}
        if seed is not None:
            environ["SEED"] = str(seed)
        return environ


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
    (("ramp_overshoot_mv",), "Ramp overshoot (mV)", "{:.2f}"),
    (("step_mv",), "Supply step (mV)", "{:.2f}"),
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
    result = settle.settle(time_points, vref, start)
    return {"ramp_us": result.seconds * 1e6, "ramp_overshoot_mv": result.overshoot_mv}


def measure_step(crossing, environ, log):
    text, _ = deck("supply_step", environ)
    return {"step_mv": ngspice.value(text, "step_mv")}


def measure_iq(crossing, environ, log):
    text, _ = deck("iq", environ)
    return {"active_ua": ngspice.value(text, "active_ua"), "pd_na": ngspice.value(text, "pd_na")}


# Longest first, so that the two workers finish together
BENCHES = {"tc": measure_tc, "wake": measure_wake, "ramp": measure_ramp, "step": measure_step, "iq": measure_iq,
           "loop": measure_loop, "psrr": measure_psrr}

# Mismatch pass: the least figure over the samples, against the design target and the specification's limit
MISMATCH_BENCHES = ("loop", "psrr")
MISMATCH_COLUMNS = (
    ("psrr_10k_db", "PSRR 10 kHz (dB)", 43, 40),
    ("psrr_dc_db", "PSRR DC (dB)", 50, None),
    ("gm_db", "GM (dB)", 10, None),
    ("pm_deg", "PM (deg)", 60, 50),
)

# Design targets of the nominal pass, each held where its column is in the table
TARGETS = (
    ("tc_ppm", "TC", max, 25),
    ("psrr_10k_db", "PSRR 10 kHz", min, 43),
    ("psrr_dc_db", "PSRR DC", min, 55),
    ("gm_db", "GM", min, 10),
    ("pm_deg", "PM", min, 60),
    ("wake_us", "wake-up", max, 4),
    ("wake_overshoot_mv", "wake overshoot", max, 3),
    ("ramp_us", "start-up", max, 4),
    ("ramp_overshoot_mv", "ramp overshoot", max, 3),
    ("step_mv", "supply step", max, 8),
    ("pd_na", "PD", max, 100),
)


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


def run_one(crossing, bench_name, progress, seed=None):
    """Figures of one bench at one crossing and mismatch sample, or the error that stopped it."""
    environ = crossing.environ(bench_name, seed)
    label = crossing.label(seed)

    # Start from an empty folder, so that no file of an earlier run is read
    shutil.rmtree(environ["SIGNOFF_DIR"], ignore_errors=True)

    started = time.monotonic()
    progress.log(f"{label} {bench_name}: started")
    try:
        figures = BENCHES[bench_name](crossing, environ, progress.log)
    except ERRORS as error:
        progress.finish(f"{label} {bench_name}: FAILED after {time.monotonic() - started:.0f} s: {error}")
        return bench_name, f"{type(error).__name__}: {error}"
    shown = ", ".join(f"{key} {value:.4g}" for key, value in figures.items())
    progress.finish(f"{label} {bench_name}: {shown} ({time.monotonic() - started:.0f} s)")
    return bench_name, figures


def run(crossings, benches=tuple(BENCHES), seeds=(None,), workers=WORKERS):
    """Figures by crossing name and then by sample (None for no mismatch), and the failures as (crossing, bench, message)."""
    jobs = [(crossing, name, seed) for name in benches for crossing in crossings for seed in seeds]
    progress = Progress(len(jobs))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [(crossing, seed, pool.submit(run_one, crossing, name, progress, seed)) for crossing, name, seed in jobs]
        outcomes = [(crossing, seed, future.result()) for crossing, seed, future in futures]

    figures = {crossing.name: {seed: {} for seed in seeds} for crossing in crossings}
    failures = []
    for crossing, seed, (bench_name, outcome) in outcomes:
        if isinstance(outcome, dict):
            figures[crossing.name][seed].update(outcome)
        else:
            failures.append((crossing.label(seed), bench_name, outcome))
    return figures, failures


def worst(samples, key):
    """Least figure over the samples and the sample that gave it, or None if any sample lacks the figure."""
    found = [(figures.get(key), seed) for seed, figures in samples.items()]
    if not found or any(value is None or not math.isfinite(value) for value, _ in found):
        return None
    return min(found)


def under(samples, key, bound):
    """Samples whose figure lies under a bound."""
    return sum(1 for figures in samples.values() if figures[key] < bound)


def mismatch_table(crossings, figures):
    """Worst figure over the samples at each crossing, the samples under each bound, and the targets missed."""
    head = ["Crossing"]
    for _, heading, target, limit in MISMATCH_COLUMNS:
        head += [f"{heading}, worst (sample)", f"Under {target}"] + ([f"Under {limit}"] if limit is not None else [])
    head.append("Design targets")
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for crossing in crossings:
        samples = figures[crossing.name]
        row, missed = [crossing.name], []
        for key, heading, target, limit in MISMATCH_COLUMNS:
            least = worst(samples, key)
            if least is None:
                row += [FAILED] * (3 if limit is not None else 2)
                missed.append(f"{heading} unknown")
                continue
            row += [f"{least[0]:.2f} ({least[1]})", str(under(samples, key, target))]
            if limit is not None:
                row.append(str(under(samples, key, limit)))
            if least[0] < target:
                missed.append(f"{heading} {least[0]:.2f} under {target}")
        row.append("missed: " + ", ".join(missed) if missed else "met")
        lines.append("| " + " | ".join(row) + " |")
    return "\n".join(lines)


def cell(values, form):
    if any(value is None or not math.isfinite(value) for value in values):
        return FAILED
    return " / ".join(form.format(value) for value in values)


def missed_targets(figures, columns=COLUMNS):
    """The design targets that a crossing's figures miss, or whose figure is missing, as text."""
    shown = {key for keys, _, _ in columns for key in keys}
    missed = []
    for key, name, bound, target in TARGETS:
        if key not in shown:
            continue
        value = figures.get(key)
        if value is None or not math.isfinite(value):
            missed.append(f"{name} unknown")
        elif value > target if bound is max else value < target:
            missed.append(f"{name} {value:.2f} {'over' if bound is max else 'under'} {target}")
    return "missed: " + ", ".join(missed) if missed else "met"


def table(crossings, figures, columns=COLUMNS):
    head = ["Crossing", "Transistors", "R and C", "Temp (C)", "VDD (V)"] + [heading for _, heading, _ in columns]
    head.append("Design targets")
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for crossing in crossings:
        row = [crossing.name, crossing.process, crossing.passives, f"{crossing.temp:g}", f"{crossing.vdd:.2f}"]
        row += [cell([figures[crossing.name].get(key) for key in keys], form) for keys, _, form in columns]
        row.append(missed_targets(figures[crossing.name], columns))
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
    parser.add_argument("--mismatch", action="store_true",
                        help=f"run the loop and psrr benches over mismatch samples {SAMPLES[0]} to {SAMPLES[-1]} "
                             "at each point and give the worst of each figure")
    parser.add_argument("--workers", type=int, default=WORKERS, help=f"ngspice runs at a time ({WORKERS} by default)")
    args = parser.parse_args(argv)
    if args.workers < 1:
        parser.error("--workers must be at least 1")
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
    if args.mismatch:
        figures, failures = run(chosen, MISMATCH_BENCHES, SAMPLES, args.workers)
        print(mismatch_table(chosen, figures))
        missing = [(name, key) for name in figures for key, *_ in MISMATCH_COLUMNS if worst(figures[name], key) is None]
    else:
        figures, failures = run(chosen, benches, workers=args.workers)
        figures = {name: by_sample[None] for name, by_sample in figures.items()}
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
