"""Long records with the Verilog-A model"""

import argparse
import csv
import sys
from dataclasses import fields, replace
from pathlib import Path

import numpy as np

from wakeref import macro, model, ngspice, tcbox, trim

ROOT = Path(__file__).resolve().parent.parent
DRAWS = 1000
SEED = 20261225
SWEEP_TEMPS = tuple(range(0, 111))
RECORD_TEMPS = (0, 27, 110)
SUPPLY_STEP = 0.02
VALUES = ROOT / "build" / "signoff" / "wakeref" / "spec" / "values.csv"


class RecordError(ValueError):
    pass


def read_card(path):
    """Parameters from a model card that wakeref.model wrote."""
    try:
        lines = [line for line in Path(path).read_text().splitlines() if line.startswith(".model")]
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}") from None
    if len(lines) != 1:
        raise RecordError(f"{path} holds {len(lines)} model cards, not one")
    words = dict(word.split("=", 1) for word in lines[0].split()[3:])
    names = {field.name for field in fields(model.Parameters)}
    if set(words) != names:
        raise RecordError(f"{path}: parameters {sorted(names ^ set(words))} are missing or unknown")
    try:
        return model.Parameters(**{name: float(value) for name, value in words.items()})
    except ValueError:
        raise RecordError(f"{path}: a parameter is not a number") from None


def untrimmed_sigma(path=VALUES):
    """Sigma of the untrimmed VREF over the 30 mismatch samples of the sign-off run, in volts."""
    try:
        with open(path, newline="") as file:
            rows = [row for row in csv.DictReader(file) if row.get("row") == "untrimmed_sigma"]
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}; run signoff run signoff/wakeref.toml first") from None
    if len(rows) != 1:
        raise RecordError(f"{path} holds {len(rows)} untrimmed_sigma rows, not one")
    try:
        sigma = float(rows[0]["value"]) * 1e-3
    except (TypeError, ValueError):
        raise RecordError(f"{path}: untrimmed_sigma is not a number: {rows[0].get('value')!r}") from None
    if not 0 < sigma < 0.1:
        raise RecordError(f"untrimmed sigma {sigma * 1e3:g} mV is not a spread")
    return sigma


def offset_sigma(params, sigma):
    """Amplifier offset whose spread gives the untrimmed sigma at 27 C."""
    base = model.evaluate(params, [model.TNOM])[0][0]
    moved = model.evaluate(replace(params, vos=1e-3), [model.TNOM])[0][0]
    return sigma / ((moved - base) / 1e-3)


def _deck(title, params_list, codes, library, analyses, vdd):
    lines = [f"* {title}", f"Vdd vdd 0 {vdd}", "Rpd pd 0 1k"]
    for index, (params, code) in enumerate(zip(params_list, codes)):
        pins = " ".join(f"t{index}_{bit}" for bit in reversed(range(5)))
        lines += [params.card(f"draw{index}"), macro.pins(code, f"t{index}_"),
                  f"N{index} vref{index} pd {pins} vdd 0 draw{index}"]
    lines += [".control", f"pre_osdi {Path(library).resolve()}", "set num_threads=1", "set numdgt=10", *analyses,
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def population(params, folder, library, sigma, draws=DRAWS, seed=SEED, log=print):
    """Trim at 27 C, then VREF over temperature, for draws of the amplifier offset."""
    spread = offset_sigma(params, sigma)
    offsets = np.random.default_rng(seed).normal(0.0, spread, draws)
    drawn = [replace(params, vos=float(offset)) for offset in offsets]
    log(f"records: {draws} draws, amplifier offset sigma {spread * 1e3:.3f} mV for an untrimmed sigma of {sigma * 1e3:.2f} mV")

    # Measure each draw at code 16, 27 C
    names = " ".join(f"v(vref{index})" for index in range(draws))
    deck = folder / "population_untrimmed.sp"
    deck.write_text(_deck("Model population at code 16", drawn, [trim.MID_CODE] * draws, library,
                          [f"option temp={model.TNOM:g}", "op", f"wrdata population_untrimmed.txt {names}"], params.vnom))
    ngspice.run(deck, folder / "population_untrimmed.log")
    untrimmed = _row(folder / "population_untrimmed.txt", draws)

    # Trim each draw that the code range reaches, and count the others as a loss of yield
    codes, kept = [], []
    for index, volt in enumerate(untrimmed):
        try:
            codes.append(trim.code_for(volt))
        except trim.TrimError:
            if not np.isfinite(volt):
                raise
            continue
        kept.append(index)
    if not kept:
        raise RecordError("no draw lies within reach of the trim")
    untrimmable = draws - len(kept)
    log(f"records: codes {min(codes)} to {max(codes)}, {untrimmable} of {draws} draws out of the trim's reach")

    # Sweep temperature at each code
    trimmed = [drawn[index] for index in kept]
    names = " ".join(f"v(vref{index})" for index in range(len(kept)))
    deck = folder / "population_trimmed.sp"
    step = SWEEP_TEMPS[1] - SWEEP_TEMPS[0]
    deck.write_text(_deck("Model population at its codes", trimmed, codes, library,
                          [f"dc temp {SWEEP_TEMPS[0]} {SWEEP_TEMPS[-1]} {step}",
                           f"wrdata population_trimmed.txt {names}"], params.vnom))
    ngspice.run(deck, folder / "population_trimmed.log")
    temps, sweeps = _table(folder / "population_trimmed.txt", len(kept))
    if not np.allclose(temps, SWEEP_TEMPS):
        raise RecordError("the population sweep ran at other temperatures")

    at27 = np.array([sweep[SWEEP_TEMPS.index(27)] for sweep in sweeps])
    tcs = np.array([tcbox.tc_ppm(temps, sweep) for sweep in sweeps])
    errors = (at27 - trim.TARGET) * 1e3
    return offsets, np.array(untrimmed), np.array(codes), errors, tcs, untrimmable


def _table(path, count):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise RecordError(f"cannot read {path}: {error}") from None
    if data.shape[1] != 2 * count or not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: {data.shape[1]} columns where {2 * count} were written")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(count)]


def _row(path, count):
    _, vectors = _table(path, count)
    return [float(vector[0]) for vector in vectors]


def supply_and_code(params, folder, library):
    """VREF over supply at code 16, and at every code, at three temperatures."""
    supplies = np.round(np.arange(1.62, 1.98 + 1e-9, SUPPLY_STEP), 3)
    codes = list(trim.CODES)
    analyses = []
    for temp in RECORD_TEMPS:
        analyses += [f"option temp={temp}", f"dc Vdd {supplies[0]} {supplies[-1]} {SUPPLY_STEP}",
                     f"wrdata supply_{temp}.txt v(vref{trim.MID_CODE})",
                     "alter Vdd dc=" + f"{params.vnom}", "op",
                     f"wrdata codes_{temp}.txt {' '.join(f'v(vref{code})' for code in codes)}"]
    deck = folder / "supply_code.sp"
    deck.write_text(_deck("Model over supply and code", [params] * len(codes), codes, library, analyses, params.vnom))
    ngspice.run(deck, folder / "supply_code.log")
    results = {}
    for temp in RECORD_TEMPS:
        scale, (vref,) = _table(folder / f"supply_{temp}.txt", 1)
        if not np.allclose(scale, supplies):
            raise RecordError(f"the supply sweep at {temp} C ran at other supplies")
        results[temp] = (scale, vref, np.array(_row(folder / f"codes_{temp}.txt", len(codes))))
    return results


def plots(folder, population_result, supply_result, out):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    out.mkdir(parents=True, exist_ok=True)
    note = "Generated by wakeref/records.py (make records); do not edit"
    _, _, _, errors, tcs, _ = population_result

    figure, axes = pyplot.subplots(1, 2, figsize=(8, 3.4), dpi=80)
    axes[0].hist(tcs, bins=40, color="tab:blue")
    axes[0].set_xlabel("TC after trim, box method (ppm/C)")
    axes[0].set_ylabel("draws")
    axes[1].hist(errors, bins=40, color="tab:green")
    axes[1].set_xlabel("VREF error after trim, 27 C (mV)")
    figure.suptitle(f"Model, {len(tcs)} trimmed draws of the amplifier offset", fontsize=10)
    figure.tight_layout()
    figure.savefig(out / "trim_population.png", metadata={"Description": note})
    pyplot.close(figure)

    figure, axes = pyplot.subplots(1, 2, figsize=(8, 3.4), dpi=80)
    for temp, (supplies, vref, by_code) in supply_result.items():
        axes[0].plot(supplies, vref * 1e3, label=f"{temp} C")
        axes[1].plot(list(trim.CODES), by_code * 1e3, marker=".", label=f"{temp} C")
    axes[0].set_xlabel("VDD (V)")
    axes[0].set_ylabel("VREF at code 16 (mV)")
    axes[1].set_xlabel("trim code")
    axes[1].set_ylabel("VREF (mV)")
    for axis in axes:
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=8)
    figure.suptitle("Model, nominal parameters", fontsize=10)
    figure.tight_layout()
    figure.savefig(out / "supply_code.png", metadata={"Description": note})
    pyplot.close(figure)


def summary(card, sigma, population_result, supply_result):
    offsets, untrimmed, codes, errors, tcs, untrimmable = population_result
    print(f"card = {card}")
    print(f"untrimmed_sigma_mv = {sigma * 1e3:.3f}")
    print(f"offset_sigma_mv = {np.std(offsets) * 1e3:.4f}")
    print(f"draws = {len(offsets)}")
    print(f"untrimmable = {untrimmable}")
    print(f"model_untrimmed_sigma_mv = {np.std(untrimmed) * 1e3:.3f}")
    print(f"codes = {codes.min()} to {codes.max()}")
    print(f"trim_error_worst_mv = {errors[np.argmax(np.abs(errors))]:.4f}")
    print(f"trim_error_sigma_mv = {np.std(errors):.4f}")
    print(f"tc_median_ppm = {np.median(tcs):.2f}")
    print(f"tc_99_ppm = {np.percentile(tcs, 99):.2f}")
    print(f"tc_worst_ppm = {tcs.max():.2f}")
    print(f"tc_over_35_ppm = {int(np.sum(tcs > 35))}")
    print(f"tc_over_70_ppm = {int(np.sum(tcs > 70))}")
    for temp, (supplies, vref, by_code) in supply_result.items():
        line = (vref[-1] - vref[0]) / (supplies[-1] - supplies[0]) * 1e3
        steps = np.diff(by_code) * 1e3
        print(f"line_{temp}c_mv_per_v = {line:.4f}")
        print(f"step_{temp}c_mv = {steps.min():.4f} to {steps.max():.4f}")
        print(f"range_{temp}c_mv = {(by_code[0] - by_code[16]) * 1e3:.3f} to {(by_code[-1] - by_code[16]) * 1e3:.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m wakeref.records",
                                     description="Long records with the fitted Verilog-A model.")
    parser.add_argument("card", help="model card written by make model")
    parser.add_argument("--values", default=str(VALUES), help="values.csv of the sign-off run, for the untrimmed sigma")
    parser.add_argument("--folder", default=str(ROOT / "build" / "records"))
    parser.add_argument("--plots", default=str(ROOT / "doc" / "model"))
    parser.add_argument("--draws", type=int, default=DRAWS)
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        params = read_card(args.card)
        sigma = untrimmed_sigma(args.values)
        library = model.compile_model(folder)
        population_result = population(params, folder, library, sigma, args.draws)
        print("records: supply and code at three temperatures", file=sys.stderr)
        supply_result = supply_and_code(params, folder, library)
    except (RecordError, model.ModelError, ngspice.SimulationError, trim.TrimError, tcbox.TcError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    summary(args.card, sigma, population_result, supply_result)
    plots(folder, population_result, supply_result, Path(args.plots))
    return 0


if __name__ == "__main__":
    sys.exit(main())
