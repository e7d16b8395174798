"""Verilog-A model fit and comparison"""

import argparse
import math
import os
import shutil
import subprocess
import sys
from dataclasses import dataclass, fields, replace
from pathlib import Path

import numpy as np
from scipy import optimize

from wakeref import macro, ngspice, settle, trim

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "model" / "wakeref.va"
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
CELSIUS = 273.15
TNOM = 27.0

# Block runs span the range with points the comparison does not use
FIT_TEMPS = tuple(np.arange(-7.5, 113.0, 10.0))
COMPARE_TEMPS = macro.TEMPERATURES
EMITTER_CURRENT = 2e-6
LADDER_CURRENT = 4.6e-6
R1_BIAS = (0.65, 0.596)
SUPPLIES = (1.98, 1.62, 1.8)
SUPPLY_STEPS = ((60e-6, 70e-6, 100e-6), (100e-6, 110e-6, 140e-6), (140e-6, 150e-6, 180e-6))
LOAD = 2e-12


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Parameters:
    vg0: float
    vbe0: float
    xti: float
    nf: float
    i0: float
    dvbe0: float
    dvbe1: float
    dvbe2: float
    r1: float
    r1tc1: float
    r1tc2: float
    r2: float
    r2tc1: float
    r2tc2: float
    r3: float
    r3tc1: float
    r3tc2: float
    ratio: float = 1.0
    ratiotc1: float = 0.0
    ratiotc2: float = 0.0
    ratiov1: float = 0.0
    ratiov2: float = 0.0
    vnom: float = 1.8
    tap16: float = 0.939
    tapstep: float = 4.065e-3
    vos: float = 0.0
    tdelay: float = 2.6e-6
    tau: float = 0.4e-6
    rout: float = 262e3
    vddon: float = 1.2
    iq: float = 30e-6
    ipd: float = 60e-9

    def card(self, name="wakeref_model"):
        words = " ".join(f"{field.name}={getattr(self, field.name):.10g}" for field in fields(self))
        return f".model {name} wakeref {words}"


def thermal_voltage(temp_c):
    return BOLTZMANN * (np.asarray(temp_c, dtype=float) + CELSIUS) / CHARGE


def _arrays(*series, least=3):
    try:
        arrays = [np.asarray(values, dtype=float) for values in series]
    except (TypeError, ValueError):
        raise ModelError("block results must be numbers") from None
    size = arrays[0].size
    for values in arrays:
        if values.ndim != 1 or values.size != size:
            raise ModelError("block results must be flat lists of one length")
        if not np.all(np.isfinite(values)):
            raise ModelError("NaN or infinite value in the block results")
    if size < least:
        raise ModelError(f"{size} points, fewer than {least} for the fit")
    return arrays


# Fits of the block figures

def fit_vbe(temps, vbe):
    """vg0, vbe0 and xti of VBE(T) = vg0 - (vg0 - vbe0) T/Tnom - xti VT ln(T/Tnom)."""
    temps, vbe = _arrays(temps, vbe, least=4)
    ratio = (temps + CELSIUS) / (TNOM + CELSIUS)
    basis = np.column_stack([1 - ratio, ratio, -thermal_voltage(temps) * np.log(ratio)])
    vg0, vbe0, xti = np.linalg.lstsq(basis, vbe, rcond=None)[0]
    return float(vg0), float(vbe0), float(xti)


def fit_emission(temps, vbe_low, vbe_high, step=2.0):
    """Emission coefficient from VBE at two emitter currents a factor step apart."""
    temps, vbe_low, vbe_high = _arrays(temps, vbe_low, vbe_high, least=1)
    nf = (vbe_high - vbe_low) / (thermal_voltage(temps) * math.log(step))
    if np.any(nf <= 0):
        raise ModelError("VBE does not rise with the emitter current")
    return float(nf.mean())


def fit_polynomial(temps, values):
    """a0, a1, a2 of a0 + a1 dT + a2 dT^2 about Tnom."""
    temps, values = _arrays(temps, values)
    a2, a1, a0 = np.polyfit(temps - TNOM, values, 2)
    return float(a0), float(a1), float(a2)


def fit_relative(temps, values):
    """v0, tc1, tc2 of v0 (1 + tc1 dT + tc2 dT^2) about Tnom."""
    a0, a1, a2 = fit_polynomial(temps, values)
    if a0 <= 0:
        raise ModelError(f"value at {TNOM:g} C is {a0:g}, not positive")
    return a0, a1 / a0, a2 / a0


def fit_taps(codes, taps):
    """Tap ratio at code 16 and its step per code, and the worst departure from that line."""
    codes, taps = _arrays(codes, taps)
    step, tap16 = np.polyfit(codes - trim.MID_CODE, taps, 1)
    worst = float(np.max(np.abs(tap16 + step * (codes - trim.MID_CODE) - taps)))
    if not 0 < tap16 <= 1 or step <= 0:
        raise ModelError(f"tap ratio {tap16:.4f} with step {step:.3g} per code is not a working ladder")
    return float(tap16), float(step), worst


def fit_settling(time, vref, t0, rout, load=LOAD):
    """Start-up delay and loop time constant of a wake-up, behind the output pole rout load."""
    time, vref = _arrays(time, vref, least=20)
    final = float(vref[time >= time[-1] - 0.05 * (time[-1] - time[0])].mean())
    if final <= 0:
        raise ModelError("the wake-up ends at or below ground")
    level = vref / final
    out = rout * load

    def shape(delay, tau):
        x = np.clip(time - t0 - delay, 0, None)
        if abs(tau - out) < 1e-3 * out:
            tau = out * 1.001
        return 1 - (tau * np.exp(-x / tau) - out * np.exp(-x / out)) / (tau - out)

    # Search a coarse grid from the tenth, then refine
    after = time > t0
    tenth = time[after][np.argmax(level[after] > 0.1)] - t0

    def error(point):
        delay, tau = point
        if delay < 0 or tau <= 0:
            return math.inf
        return float(np.sum((shape(delay, tau) - level)[after] ** 2))

    start = min(((delay, tau) for tau in np.geomspace(0.02e-6, 20e-6, 100)
                 for delay in np.linspace(max(0.0, tenth - 3 * tau - 3 * out), tenth, 20)), key=error)
    result = optimize.minimize(lambda point: error(point * 1e-6), np.array(start) * 1e6, method="Nelder-Mead",
                               options={"xatol": 1e-4, "fatol": 1e-12, "maxiter": 2000})
    delay, tau = result.x * 1e-6
    if not result.success or delay < 0 or tau <= 0:
        raise ModelError(f"the wake-up does not fit a delayed two-pole settling: {result.message}")
    return float(delay), float(tau)


def fit_line(supplies, volts, nominal, reference):
    """Linear and quadratic terms of VREF/reference - 1 against the supply, about the nominal supply."""
    supplies, volts = _arrays(supplies, volts)
    if np.unique(np.round(supplies, 6)).size < 3:
        raise ModelError("the line term needs three distinct supplies")
    if not reference > 0:
        raise ModelError(f"VREF at the nominal supply is {reference:g} V")
    quadratic, linear, _ = np.polyfit(supplies - nominal, volts / reference - 1, 2)
    return float(linear), float(quadratic)


def largest_difference(model, transistors):
    """Largest absolute difference, in the same unit, and its index."""
    model, transistors = _arrays(model, transistors, least=1)
    gaps = np.abs(model - transistors)
    index = int(np.argmax(gaps))
    return float(gaps[index]), index


# The model's equations, for the fit's operating points and the tests

def evaluate(params, temps, code=trim.MID_CODE, vdd=None):
    """VREF, emitter current, VBE and branch current of the model at each temperature."""
    temps = np.asarray(temps, dtype=float)
    vdd = params.vnom if vdd is None else vdd
    dt = temps - TNOM
    tratio = (temps + CELSIUS) / (TNOM + CELSIUS)
    vt = thermal_voltage(temps)
    dvbe = params.dvbe0 + params.dvbe1 * dt + params.dvbe2 * dt ** 2
    ie = (dvbe + params.vos) / (params.r1 * (1 + params.r1tc1 * dt + params.r1tc2 * dt ** 2))
    vbe = (params.vg0 - (params.vg0 - params.vbe0) * tratio - params.xti * vt * np.log(tratio)
           + params.nf * vt * np.log(ie / params.i0))
    branch = ie + vbe / (params.r2 * (1 + params.r2tc1 * dt + params.r2tc2 * dt ** 2))
    dv = vdd - params.vnom
    copy = params.ratio * (1 + params.ratiotc1 * dt + params.ratiotc2 * dt ** 2
                           + params.ratiov1 * dv + params.ratiov2 * dv ** 2)
    r3 = params.r3 * (1 + params.r3tc1 * dt + params.r3tc2 * dt ** 2)
    tap = params.tap16 + params.tapstep * (code - trim.MID_CODE)
    return copy * branch * r3 * tap, ie, vbe, branch


# Block decks

def _poly(coefficients):
    """A polynomial in temper for a B source, in Horner's form (pow() fails below 0 C)."""
    text = f"({coefficients[0]:.12g})"
    for value in coefficients[1:]:
        text = f"({text}*temper + ({value:.12g}))"
    return text


def _ladder(name, code, top, out):
    pins = " ".join(f"{name}_{bit}" for bit in range(5))
    return [f"X{name} {top} {out} 0 {pins} vdd 0 ladder", macro.pins(code, f"{name}_")]


def pnp_deck(head, vdd):
    temps = FIT_TEMPS
    step = temps[1] - temps[0]
    low, high = R1_BIAS
    lines = ["* Model fit: pnp array, core resistors and ladder over temperature", head, f"Vdd vdd 0 {vdd}",
             "Xq1 ea1 eb1 0 qarray", f"Ia1 0 ea1 {EMITTER_CURRENT}", f"Ib1 0 eb1 {EMITTER_CURRENT}",
             "Xq2 ea2 eb2 0 qarray", f"Ia2 0 ea2 {2 * EMITTER_CURRENT}", f"Ib2 0 eb2 {2 * EMITTER_CURRENT}",
             "Xr ra rb re 0 bgres", f"Vra ra 0 {low}", f"Vrb rb 0 {low}", f"Vre re 0 {high}",
             *_ladder("l", trim.MID_CODE, "top", "tap"), f"Il 0 top {LADDER_CURRENT}",
             ".control", "set num_threads=1", "set numdgt=12",
             f"dc temp {temps[0]} {temps[-1]} {step}",
             "wrdata pnp.txt v(ea1) v(eb1) v(ea2) i(vra) i(vrb) i(vre) v(top)",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


PNP_COLUMNS = ("vbe1", "vbe2", "vbe1_double", "i_ra", "i_rb", "i_re", "top")


def codes_deck(head, vdd):
    lines = ["* Model fit: ladder taps at every code", head, f"Vdd vdd 0 {vdd}"]
    for code in trim.CODES:
        lines += _ladder(f"c{code}", code, f"top{code}", f"tap{code}")
        lines.append(f"Il{code} 0 top{code} {LADDER_CURRENT}")
    lines += [".control", "set num_threads=1", f"option temp={TNOM:g}", "op"]
    for code in trim.CODES:
        lines += [f"let tap_{code} = v(tap{code})/v(top{code})", f"print tap_{code}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def mirror_deck(head, vdd, params):
    """MO against MA, with A held at the model's VBE and carrying its branch current."""
    temps = np.linspace(FIT_TEMPS[0], FIT_TEMPS[-1], 25)
    _, _, vbe, branch = evaluate(params, temps)
    step = FIT_TEMPS[1] - FIT_TEMPS[0]
    node_a, current = _poly(np.polyfit(temps, vbe, 4)), _poly(np.polyfit(temps, branch, 4))
    lines = ["* Model fit: output copy against the core branch", head, f"Vdd vdd 0 {vdd}",
             "Xm g a b top probe ib vdd 0 vdd 0 mirror",
             f"Ba a 0 I={current}", f"Bb b 0 V={node_a}",

             # Servo G so that MA carries the branch current at the model's VBE. The bounds keep the
             # sweep out of a solution with G far below ground, which the cascoded units reach at 112.5 C
             f"Bg g 0 V=min(max(0.8+2000*(V(a)-({node_a})), 0), {vdd})",
             # Feed IB into the amplifier's bias diode, whose units the cascode bias replica copies
             "Vprobe probe 0 1", "Xb vdd ib vdd 0 otabias", "Vtop top topl 0",
             *_ladder("l", trim.MID_CODE, "topl", "tap"),
             ".nodeset v(g)=0.8", ".control", "set num_threads=1", "set numdgt=12",
             f"dc temp {FIT_TEMPS[0]} {FIT_TEMPS[-1]} {step}",
             "wrdata mirror_temp.txt i(vtop) v(a) v(g)",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def wake_deck(head, vdd):
    """The wake-up of bench/wake.sp at code 16, then slow supply steps for the line term."""
    supply, measures, level = [f"0 {vdd}"], [], vdd
    for index, (target, (start, end, until)) in enumerate(zip(SUPPLIES, SUPPLY_STEPS)):
        supply += [f"{start} {level}", f"{end} {target}"]
        measures.append(f"meas tran vref_supply{index} avg v(vref) from={until - 10e-6} to={until}")
        level = target
    lines = ["* Model fit: wake-up from PD and the line term", head, f"Vdd vdd 0 pwl({' '.join(supply)})",
             f"Vpd pd_drive 0 pwl(0 {vdd} 5u {vdd} 5.01u 0)", "Rpd pd_drive pd 1k", macro.pins(trim.MID_CODE),
             "Xdut vref pd t4 t3 t2 t1 t0 vdd 0 wakeref", f"Cload vref 0 {LOAD}",
             ".control", "set num_threads=1", "set numdgt=12", f"tran 10n {SUPPLY_STEPS[-1][-1] * 1e6:g}u",
             "meas tran vref_nominal avg v(vref) from=50u to=60u",
             "meas tran iq avg i(vdd) from=50u to=60u", "meas tran ipd avg i(vdd) from=3u to=5u", *measures,
             "wrdata wake.txt v(vref) v(pd)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def columns(path, names):
    """Named vectors of a wrdata file, refusing a short, garbled or mismatched one."""
    try:
        time, vectors = settle.read_wrdata(path)
    except settle.SettleError as error:
        raise ModelError(str(error)) from None
    if len(vectors) != len(names):
        raise ModelError(f"{path}: {len(vectors)} vectors where {len(names)} were written")
    return time, dict(zip(names, vectors))


def _run(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    try:
        return ngspice.run(deck, folder / f"{name}.log")
    except ngspice.SimulationError as error:
        raise ModelError(str(error)) from None


def _near(scale, expected, what):
    if scale.size != len(expected) or not np.allclose(scale, expected, atol=1e-6):
        raise ModelError(f"{what} sweep ran at {list(scale)}, not at {list(expected)}")


def fit(environ=None, log=macro.progress):
    """Parameters of the model from block runs at one corner."""
    head, folder, vdd = macro.setting(environ=environ)

    # Fit pnp array, core resistors and ladder over temperature
    log("model fit: pnp array, core resistors, ladder over temperature")
    _run(folder, "pnp", pnp_deck(head, vdd))
    temps, pnp = columns(folder / "pnp.txt", PNP_COLUMNS)
    _near(temps, FIT_TEMPS, "pnp")
    vg0, vbe0, xti = fit_vbe(temps, pnp["vbe1"])
    nf = fit_emission(temps, pnp["vbe1"], pnp["vbe1_double"])
    dvbe = fit_polynomial(temps, pnp["vbe1"] - pnp["vbe2"])
    low, high = R1_BIAS
    r1_current = pnp["i_re"]
    if np.any(r1_current <= 0) or np.any(-pnp["i_ra"] <= 0):
        raise ModelError("core resistors carry no current in the fit run")
    r1 = fit_relative(temps, (low - high) / r1_current)
    r2 = fit_relative(temps, low / -pnp["i_ra"])
    r3 = fit_relative(temps, pnp["top"] / LADDER_CURRENT)

    # Fit taps at every code
    log("model fit: ladder taps at every code")
    text = _run(folder, "codes", codes_deck(head, vdd))
    taps = [ngspice.value(text, f"tap_{code}") for code in trim.CODES]
    tap16, tapstep, tap_worst = fit_taps(list(trim.CODES), taps)
    params = Parameters(vg0, vbe0, xti, nf, EMITTER_CURRENT, *dvbe, *r1, *r2, *r3,
                        vnom=vdd, tap16=tap16, tapstep=tapstep)

    # Fit output copy over temperature and supply
    log("model fit: output copy against the core branch")
    _run(folder, "mirror", mirror_deck(head, vdd, params))
    temps, mirror = columns(folder / "mirror_temp.txt", ("i_top", "a", "g"))
    _near(temps, FIT_TEMPS, "mirror")
    _, _, vbe, branch = evaluate(params, temps)
    if np.max(np.abs(mirror["a"] - vbe)) > 2e-3:
        raise ModelError("the mirror run did not hold node A at the model's VBE")
    copy = fit_relative(temps, mirror["i_top"] / branch)
    params = replace(params, ratio=copy[0], ratiotc1=copy[1], ratiotc2=copy[2])

    # Fit wake-up, line term and supply current on the whole macro
    log("model fit: wake-up from PD and supply steps on the macro")
    text = _run(folder, "wake", wake_deck(head, vdd))
    nominal = ngspice.value(text, "vref_nominal")
    stepped = [ngspice.value(text, f"vref_supply{index}") for index in range(len(SUPPLIES))]
    ratiov1, ratiov2 = fit_line([vdd, *SUPPLIES], [nominal, *stepped], vdd, nominal)
    params = replace(params, ratiov1=ratiov1, ratiov2=ratiov2)
    time, wake = columns(folder / "wake.txt", ("vref", "pd"))
    time, wake["vref"] = time[time <= 60e-6], wake["vref"][time <= 60e-6]
    wake["pd"] = wake["pd"][:time.size]
    t0 = settle.crossing(time, wake["pd"], vdd / 2, falling=True)
    rout = params.tap16 * params.r3
    tdelay, tau = fit_settling(time, wake["vref"], t0, rout)
    iq, ipd = -ngspice.value(text, "iq"), -ngspice.value(text, "ipd")
    if iq <= 0 or ipd < 0:
        raise ModelError(f"supply current {iq:g} A active, {ipd:g} A in PD, from the wake run")
    settled = settle.settle(time, wake["vref"], t0)
    params = replace(params, tdelay=tdelay, tau=tau, rout=rout, iq=iq, ipd=ipd)
    figures = {"tap_worst_ppm": tap_worst / tap16 * 1e6, "wake_us": settled.seconds * 1e6}
    return params, figures


# The compiled model in ngspice

def compile_model(folder):
    """OSDI library of the model, built in the run folder."""
    program = shutil.which("openvaf")
    if program is None:
        raise ModelError("openvaf is not installed or not on the PATH")
    if not SOURCE.is_file():
        raise ModelError(f"no model source at {SOURCE}")
    library = Path(folder) / "wakeref.osdi"
    result = subprocess.run([program, str(SOURCE), "-o", str(library)],
                            capture_output=True, text=True, timeout=300)
    if result.returncode != 0 or not library.is_file():
        raise ModelError(f"openvaf failed on {SOURCE.name}: {(result.stderr or result.stdout).strip()[-400:]}")
    return library


def model_sweep(params, code, temps, folder, library, vdd=None, name="model_sweep"):
    """VREF of the compiled model over temperature at a trim code."""
    vdd = params.vnom if vdd is None else vdd
    lines = ["* Model: VREF over temperature", f"Vdd vdd 0 {vdd}", "Rpd pd 0 1k", macro.pins(code),
             params.card(), "Nref vref pd t4 t3 t2 t1 t0 vdd 0 wakeref_model", f"Cload vref 0 {LOAD}",
             ".control", f"pre_osdi {Path(library).resolve()}", "set num_threads=1"]
    for index, temp in enumerate(temps):
        lines += [f"option temp={temp}", "op", f"let vref_{index} = v(vref)", f"print vref_{index}"]
    lines += [".endc", ".end"]
    text = _run(Path(folder), name, "\n".join(lines) + "\n")
    return [ngspice.value(text, f"vref_{index}") for index in range(len(temps))]


def model_wake(params, folder, library, name="model_wake"):
    """Wake-up of the compiled model from PD falling, as bench/wake.sp drives the macro."""
    vdd = params.vnom
    lines = ["* Model: wake-up from PD", f"Vdd vdd 0 {vdd}", f"Vpd pd_drive 0 pwl(0 {vdd} 5u {vdd} 5.01u 0)",
             "Rpd pd_drive pd 1k", macro.pins(trim.MID_CODE), params.card(),
             "Nref vref pd t4 t3 t2 t1 t0 vdd 0 wakeref_model", f"Cload vref 0 {LOAD}",
             ".control", f"pre_osdi {Path(library).resolve()}", "set num_threads=1", "set numdgt=12",
             "tran 10n 60u", f"wrdata {name}.txt v(vref) v(pd)", ".endc", ".end"]
    _run(Path(folder), name, "\n".join(lines) + "\n")
    time, wake = columns(Path(folder) / f"{name}.txt", ("vref", "pd"))
    t0 = settle.crossing(time, wake["pd"], vdd / 2, falling=True)
    return settle.settle(time, wake["vref"], t0).seconds


def compare(environ=None, log=macro.progress):
    """Fit, then the model against the transistors over temperature at the code set at 27 C."""
    params, figures = fit(environ, log)
    _, folder, _ = macro.setting(environ=environ)
    library = compile_model(folder)

    log("transistors: trim at 27 C and sweep")
    code, volts, _ = macro.measure_tc(environ, log)
    log("model: sweep at the same code")
    modelled = model_sweep(params, code, COMPARE_TEMPS, folder, library)
    gap, index = largest_difference(modelled, volts)
    log("model: wake-up from PD")
    figures["model_wake_us"] = model_wake(params, folder, library) * 1e6
    (folder / "wakeref_model.mod").write_text(
        "* Model card fitted by wakeref/model.py from the block runs of this folder\n" + params.card() + "\n")
    return params, figures, code, volts, modelled, gap, COMPARE_TEMPS[index]


def report(params, figures, code, volts, modelled, gap, where):
    for temp, volt, model in zip(COMPARE_TEMPS, volts, modelled):
        print(f"vref_{temp}c = {volt:.6f}")
        print(f"model_{temp}c = {model:.6f}")
    print(f"code = {code}")
    print(f"dvbe_mv = {params.dvbe0 * 1e3:.4f}")
    print(f"vbe_mv = {params.vbe0 * 1e3:.3f}")
    print(f"r2_over_r1 = {params.r2 / params.r1:.5f}")
    print(f"copy_ratio = {params.ratio:.5f}")
    print(f"tap_worst_ppm = {figures['tap_worst_ppm']:.2f}")
    print(f"wake_us = {figures['wake_us']:.3f}")
    print(f"model_wake_us = {figures['model_wake_us']:.3f}")
    print(f"track_temp = {where:g}")
    print(f"track_mv = {gap * 1e3:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m wakeref.model",
                                     description="Fit the Verilog-A model at one corner and compare it with the transistors.")
    parser.add_argument("--card", help="write the fitted model card here as well")
    args = parser.parse_args(argv)
    try:
        result = compare()
    except (ModelError, ngspice.SimulationError, settle.SettleError, trim.TrimError, RuntimeError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    report(*result)
    if args.card:
        Path(args.card).parent.mkdir(parents=True, exist_ok=True)
        Path(args.card).write_text(
            "* Model card fitted by wakeref/model.py (make model); generated, do not edit\n" + result[0].card() + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
