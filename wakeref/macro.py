"""Runs of the whole macro"""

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
             "Xdut vref pd t4 t3 t2 t1 t0 vdd 0 wakeref", "Cload vref 0 2p", ".control", "set num_threads=1",
             "option reltol=1e-4", "save v(vref)"]

    # Average VREF from 21 us after the ramp ends, as bench/ramp.sp does. Only the settled value
    # counts here, so the step limit is twice that of the settling benches.
    for index, temp in enumerate(temps):
        if temp is not None:
            lines.append(f"option temp={temp}")
        lines += ["tran 20n 23.2u 0 100n", f"meas tran vref_{index} avg v(vref) from=22u to=23.2u"]
    lines += [".endc", ".end"]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    text = ngspice.run(deck, folder / f"{name}.log")
    return [ngspice.value(text, f"vref_{index}") for index in range(len(temps))]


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


def plain_deck(path, environ=None):
    """Output of a plain bench deck run with the kit's models of one corner, and the folder it ran in."""
    head, folder, vdd = setting(top=False, environ=environ)
    source = Path(path).resolve()
    body = re.sub(r"(?im)^\.include\s+(\S+)", lambda match: f".include {(source.parent / match[1]).resolve()}", source.read_text())
    title, rest = body.split("\n", 1)
    deck = folder / source.name
    deck.write_text(f"{title}\n{head}\n.param vdd={vdd}\n{rest}")
    return ngspice.run(deck, folder / f"{source.stem}.log"), folder



def run_deck(path, environ=None, stream=None):
    """A plain bench deck with the kit's models of one corner, its figures printed to stream (stdout)."""
    text, folder = plain_deck(path, environ)
    for name, number in ngspice.values(text).items():
        print(f"{name} = {number:.6g}", file=stream or sys.stdout)
    return text, folder