"""Command benches: trim, temperature coefficient, whole macro, model"""

import argparse
import os
import re
import sys
from pathlib import Path

from wakeref import kit, ngspice, tcbox, trim

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "netlist" / "wakeref.spice"
TEMPERATURES = (0, 15, 27, 40, 55, 70, 85, 100, 110)


def top_subcircuit():
    """The top subcircuit alone, without the includes of its leaves."""
    match = re.search(r"(?ims)^\.subckt wakeref\b.*?^\.ends\b[^\n]*", TOP.read_text())
    if not match:
        raise RuntimeError(f"{TOP} has no .subckt wakeref")
    return match[0]


def setting(top=True, environ=None):
    """Header and netlist lines, from the sign-off tool where it runs this, else from the kit and the project.

    A plain deck includes the top netlist itself, so it asks for the kit's header alone (top=False).
    environ stands in for os.environ, so that runs in threads of one process can differ.
    """
    environ = os.environ if environ is None else environ
    header, netlist = environ.get("SIGNOFF_HEADER"), environ.get("SIGNOFF_NETLIST")
    folder = Path(environ.get("SIGNOFF_DIR") or ROOT / "build" / "bench")
    folder.mkdir(parents=True, exist_ok=True)
    if header and netlist:
        cells = Path(netlist).read_text()
        return f".include {header}\n{cells}\n{top_subcircuit()}\n", folder, float(environ["SIGNOFF_VDD"])
    corner = environ.get("CORNER", "tt")
    seed = environ.get("SEED") or None
    temp = environ.get("TEMP") or None
    vdd = float(environ.get("VDD") or kit.CORNERS[corner]["vdd"])
    text = kit.header(corner, temp=temp, vdd=vdd, seed=int(seed) if seed else None,
                      res=environ.get("RES") or None, cap=environ.get("CAP") or None)
    return (f"{text}\n.include {TOP}\n" if top else f"{text}\n"), folder, vdd


def pins(code, name="t"):
    """Trim pins through a source resistance, code as five static bits, nets name0 to name4."""
    if not 0 <= code <= 31:
        raise trim.TrimError(f"code {code} is outside 0 to 31")
    return "\n".join(f"R{name}{bit} {name}{bit} {'vdd' if code >> bit & 1 else '0'} 1k" for bit in range(5))


def power_up(code, name, temps=None, environ=None):
    """VREF after a 1 us supply ramp, at the trim code, at each temperature."""
    head, folder, vdd = setting(environ=environ)
    temps = temps or [None]
    lines = ["* Power-up at a trim code", head, f"Vdd vdd 0 pwl(0 0 1u {vdd})", "Rpd pd 0 1k", pins(code),
             "Xdut vref pd t4 t3 t2 t1 t0 vdd 0 wakeref", "Cload vref 0 2p", ".control", "set num_threads=1"]
    for index, temp in enumerate(temps):
        if temp is not None:
            lines.append(f"option temp={temp}")
        lines += ["tran 20n 40u", f"meas tran vref_{index} avg v(vref) from=35u to=40u"]
    lines += [".endc", ".end"]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    text = ngspice.run(deck, folder / f"{name}.log")
    return [ngspice.value(text, f"vref_{index}") for index in range(len(temps))]


def measure_trim():
    """Untrimmed VREF at code 16, the code, and VREF at that code."""
    print("power-up at code 16", file=sys.stderr)
    v16 = power_up(trim.MID_CODE, "untrimmed")[0]
    code = trim.code_for(v16)
    print(f"trimmed code {code}", file=sys.stderr)
    vref = power_up(code, "trimmed")[0]
    return v16, code, vref


def run_trim():
    v16, code, vref = measure_trim()
    print(f"untrimmed_mv = {trim.error_mv(v16):.4f}")
    print(f"code = {code}")
    print(f"trim_bits = {code:05b}")
    print(f"vref_trimmed = {vref:.6f}")
    print(f"error_mv = {trim.error_mv(vref):.4f}")


def progress(text):
    print(text, file=sys.stderr, flush=True)


def measure_tc(environ=None, log=progress):
    """Code set at 27 C, VREF at that code over the temperatures, and the box-method figure."""
    log("power-up at code 16, 27 C")
    v16 = power_up(trim.MID_CODE, "untrimmed", [27], environ)[0]
    code = trim.code_for(v16)
    log(f"sweep at code {code}")
    volts = power_up(code, "sweep", list(TEMPERATURES), environ)
    return code, volts, tcbox.tc_ppm(TEMPERATURES, volts)


def run_tc():
    code, volts, tc = measure_tc()
    for temp, volt in zip(TEMPERATURES, volts):
        print(f"vref_{temp}c = {volt:.6f}")
    print(f"code = {code}")
    print(f"tc_ppm = {tc:.3f}")


def run_whole():
    """Trim, then one transient through PD, a trim change and PD again."""
    print("trim procedure", file=sys.stderr)
    v16 = power_up(trim.MID_CODE, "untrimmed")[0]
    code = trim.code_for(v16)
    head, folder, vdd = setting()

    # Bits switch from 16 to the code at 40 us; PD pulses high from 70 to 90 us
    bits = []
    for bit in range(5):
        start, end = (vdd if trim.MID_CODE >> bit & 1 else 0), (vdd if code >> bit & 1 else 0)
        bits.append(f"Vt{bit} d{bit} 0 pwl(0 {start} 40u {start} 40.01u {end})\nRt{bit} d{bit} t{bit} 1k")
    lines = ["* Whole macro through every mode", head, f"Vdd vdd 0 pwl(0 0 1u {vdd})",
             f"Vpd dpd 0 pwl(0 {vdd} 5u {vdd} 5.01u 0 70u 0 70.01u {vdd} 90u {vdd} 90.01u 0)", "Rpd dpd pd 1k",
             *bits, "Xdut vref pd t4 t3 t2 t1 t0 vdd 0 wakeref", "Cload vref 0 2p", ".control", "set num_threads=1",
             "tran 20n 130u", "meas tran vref_code16 avg v(vref) from=35u to=40u",
             "meas tran vref_code avg v(vref) from=65u to=70u", "meas tran vref_pd avg v(vref) from=85u to=90u",
             "meas tran vref_final avg v(vref) from=125u to=130u", ".endc", ".end"]
    deck = folder / "whole.sp"
    deck.write_text("\n".join(lines) + "\n")
    text = ngspice.run(deck, folder / "whole.log")
    code16, trimmed, off, final = (ngspice.value(text, name) for name in ("vref_code16", "vref_code", "vref_pd", "vref_final"))
    print(f"code = {code}")
    print(f"vref_code16 = {code16:.6f}")
    print(f"vref_trimmed = {trimmed:.6f}")
    print(f"vref_pd = {off:.6f}")
    if abs(off) > 0.01:
        raise SystemExit(f"whole: VREF is {off:.4f} V with PD high, not clamped")
    if abs(final - trimmed) > 2e-3:
        raise SystemExit(f"whole: VREF after the second wake is {final:.4f} V, {trimmed:.4f} V before PD")
    print(f"error_mv = {trim.error_mv(final):.4f}")


def run_model():
    """Model fitted from block runs, against the transistors over temperature."""
    from wakeref import model
    model.report(*model.compare())


def plain_deck(path, environ=None):
    """Output of a plain bench deck run with the kit's models of one corner, and the folder it ran in."""
    head, folder, vdd = setting(top=False, environ=environ)
    source = Path(path).resolve()
    body = re.sub(r"(?im)^\.include\s+(\S+)", lambda match: f".include {(source.parent / match[1]).resolve()}", source.read_text())
    title, rest = body.split("\n", 1)
    deck = folder / source.name
    deck.write_text(f"{title}\n{head}\n.param vdd={vdd}\n{rest}")
    return ngspice.run(deck, folder / f"{source.stem}.log"), folder


def run_deck(path):
    """A plain bench deck with the kit's models of one corner, outside the sign-off tool."""
    text, _ = plain_deck(path)
    for name, number in ngspice.values(text).items():
        print(f"{name} = {number:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m wakeref.bench")
    parser.add_argument("bench", choices=("trim", "tc", "whole", "model", "deck"))
    parser.add_argument("deck", nargs="?", help="the deck, for the bench deck")
    args = parser.parse_args(argv)
    if args.bench == "deck" and not args.deck:
        parser.error("the bench deck needs the path of a deck")
    try:
        if args.bench == "deck":
            run_deck(args.deck)
        else:
            {"trim": run_trim, "tc": run_tc, "whole": run_whole, "model": run_model}[args.bench]()
    except (trim.TrimError, ngspice.SimulationError, tcbox.TcError, RuntimeError, ValueError) as error:
        print(f"bench {args.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
