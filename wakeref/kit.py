"""Kit model headers"""

import os
import re
from pathlib import Path

CORNERS = {
    "tt": {"process": "tt", "vdd": 1.8, "temp": 27, "res": "nom", "cap": "nom"},
    "ss": {"process": "ss", "vdd": 1.62, "temp": 0, "res": "high", "cap": "high"},
    "ff": {"process": "ff", "vdd": 1.98, "temp": 110, "res": "low", "cap": "low"},
    # Skewed transistors at the typical point, with the passives set by RES and CAP
    "sf": {"process": "sf", "vdd": 1.8, "temp": 27, "res": "nom", "cap": "nom"},
    "fs": {"process": "fs", "vdd": 1.8, "temp": 27, "res": "nom", "cap": "nom"},
}
PASSIVES = ("nom", "low", "high")


def library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    path = Path(root, "sky130A/libs.tech/combined/sky130.lib.spice")
    if not path.exists():
        raise RuntimeError(f"no model library at {path}")
    return path


def _section(path, name):
    match = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", path.read_text(), re.S | re.M)
    if not match:
        raise RuntimeError(f"{path} has no section {name}")
    for line in match[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from _section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def models(process, res="nom", cap="nom", mismatch=False):
    """Model cards of one corner, with the passive corner swapped in."""
    for kind, value in (("res", res), ("cap", cap)):
        if value not in PASSIVES:
            raise ValueError(f"unknown {kind} corner {value!r}; the choices are {', '.join(PASSIVES)}")

    # The kit's rescap files pair typical resistors only with typical capacitors
    if (res == "nom") != (cap == "nom"):
        raise ValueError(f"res {res} with cap {cap}: the kit has no section that mixes nom with low or high")

    text = "\n".join(_section(library(), process + ("_mm" if mismatch else "")))
    if res != "nom":
        text = text.replace("res_nom", f"res_{res}").replace("cap_nom", f"cap_{cap}")
        text = text.replace("res_typical__cap_typical", f"res_{res}__cap_{cap}")
    return text + "\n"


def header(corner="tt", temp=None, vdd=None, seed=None, res=None, cap=None):
    """Models, temperature and supply of a named corner; a seed draws one mismatch sample.

    res and cap replace the named corner's own resistor and capacitor corners.
    """
    if corner not in CORNERS:
        raise ValueError(f"unknown corner {corner!r}; the corners are {', '.join(CORNERS)}")
    point = CORNERS[corner]
    temp = point["temp"] if temp is None else temp
    vdd = point["vdd"] if vdd is None else vdd
    res = point["res"] if res is None else res
    cap = point["cap"] if cap is None else cap
    text = models(point["process"], res, cap, seed is not None)
    return text + f".option seed={seed or 1}\n.temp {temp}\n.param vdd={vdd}\n"
