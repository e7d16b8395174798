"""gm/ID tables"""

import argparse
import hashlib
import math
import os
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from wakeref import kit

MODELS = {
    "sky130_fd_pr__nfet_01v8": "n",
    "sky130_fd_pr__nfet_01v8_lvt": "n",
    "sky130_fd_pr__pfet_01v8": "p",
    "sky130_fd_pr__pfet_01v8_lvt": "p",
}
CACHE = Path(__file__).resolve().parent.parent / "build" / "gmid"
VGS_STOP = 1.8
VGS_STEP = 0.005
POINTS = round(VGS_STOP / VGS_STEP) + 1
SWEEP_FILE = "sweep.txt"
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
QUANTITIES = ("gm", "gds", "id", "cgg", "cgso", "cgdo", "cgbo")
ARRAYS = ("vgs", "id_w", "gm_id", "gds_id", "cgg_w")


@dataclass
class Table:
    model: str
    length: float
    corner: str
    temp: float
    vds: float
    vsb: float
    width: float
    vgs: np.ndarray
    id_w: np.ndarray
    gm_id: np.ndarray
    gds_id: np.ndarray
    cgg_w: np.ndarray

    def branch(self):
        """Index range of the strong-inversion branch, where gm/ID falls monotonically."""
        stop = len(self.gm_id)
        start = stop - 1
        while start > 0 and self.gm_id[start - 1] > self.gm_id[start]:
            start -= 1
        if stop - start < 20:
            raise RuntimeError(
                f"{self.model} L={self.length:g}: gm/ID falls over only {stop - start} points "
                f"below VGS = {self.vgs[-1]:g} V")
        return start, stop

    def at(self, name, gm_id):
        """One column interpolated at a gm/ID on the strong-inversion branch."""
        gm_id = _positive("gm_id", gm_id)
        start, stop = self.branch()
        falling = self.gm_id[start:stop]
        if gm_id > falling[0]:
            raise ValueError(
                f"gm/ID {gm_id:g} /V is above the maximum {falling[0]:.2f} /V of the "
                f"strong-inversion branch of {self.model} L={self.length:g} at "
                f"{self.corner} {self.temp:g} C (VGS = {self.vgs[start]:.3f} V)")
        if gm_id < falling[-1]:
            raise ValueError(
                f"gm/ID {gm_id:g} /V is below the minimum {falling[-1]:.2f} /V of "
                f"{self.model} L={self.length:g} at {self.corner} {self.temp:g} C")
        values = getattr(self, name)[start:stop]

        # Interpolate currents in log scale because they are exponential in weak inversion
        logarithmic = name in ("id_w", "gds_id")
        if logarithmic:
            values = np.log(values)
        value = float(np.interp(gm_id, falling[::-1], values[::-1]))
        return math.exp(value) if logarithmic else value


def _positive(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, not {value!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be positive and finite, not {value!r}")
    return value


def _arguments(model, length, corner, temp, vds, vsb, width):
    if model not in MODELS:
        raise ValueError(f"unknown model {model!r}; the models are {', '.join(MODELS)}")
    if corner not in kit.CORNERS:
        raise ValueError(f"unknown corner {corner!r}; the corners are {', '.join(kit.CORNERS)}")
    temp = kit.CORNERS[corner]["temp"] if temp is None else temp
    temp = float(temp)
    if not math.isfinite(temp):
        raise ValueError(f"temp must be finite, not {temp!r}")
    vsb = float(vsb)
    if not math.isfinite(vsb) or vsb < 0:
        raise ValueError(f"vsb must be zero or positive, not {vsb!r}")
    return (model, _positive("length", length), corner, temp,
            _positive("vds", vds), vsb, _positive("width", width))


def inner(model):
    """Name of the BSIM4 instance inside the kit subcircuit xm1."""
    return f"@m.xm1.m{model}"


def cache_path(model, length, corner, temp, vds, vsb, width):
    name = f"{model}_L{length:g}_{corner}_{temp:g}_vds{vds:g}_vsb{vsb:g}_W{width:g}.npz"
    return CACHE / name


def deck(model, length, vds, vsb, width, header):
    """ngspice deck of one VGS sweep, with PMOS voltages mirrored below ground."""
    sign = 1 if MODELS[model] == "n" else -1
    vectors = " ".join(["v(g)", "i(vd)"] + [f"{inner(model)}[{name}]" for name in QUANTITIES])
    diffusion = 0.29
    return (
        f"* gm/ID sweep of {model}\n"
        f"{header}"
        f"xm1 d g 0 b {model} w={width:.9g} l={length:.9g}"
        f" ad={diffusion * width:g} as={diffusion * width:g}"
        f" pd={2 * (width + diffusion):g} ps={2 * (width + diffusion):g}\n"
        f"vd d 0 {sign * vds:.9g}\n"
        f"vg g 0 0\n"
        f"vb b 0 {-sign * vsb:.9g}\n"
        ".control\n"
        "set wr_singlescale\n"
        "set wr_vecnames\n"
        f"save {vectors}\n"
        f"dc vg 0 {sign * VGS_STOP:g} {sign * VGS_STEP:g}\n"
        f"wrdata {SWEEP_FILE} {vectors}\n"
        ".endc\n"
        ".end\n"
    )


def _run(text):
    """Run one deck in batch mode and return the sweep columns by vector name."""
    program = shutil.which("ngspice")
    if program is None:
        raise RuntimeError("ngspice is not on the PATH")
    with tempfile.TemporaryDirectory(prefix="gmid-") as folder:
        folder = Path(folder)
        (folder / ".spiceinit").write_text(SPICEINIT)
        (folder / "sweep.spice").write_text(text)
        result = subprocess.run([program, "-b", "sweep.spice"], cwd=folder,
                                capture_output=True, text=True)
        log = (result.stdout + result.stderr).strip()
        tail = "\n".join(log.splitlines()[-15:])
        if result.returncode != 0:
            raise RuntimeError(f"ngspice failed with code {result.returncode}:\n{tail}")
        errors = [line for line in log.splitlines() if "error" in line.lower()]
        if errors:
            raise RuntimeError("ngspice reported errors:\n" + "\n".join(errors[:10]))
        sweep = folder / SWEEP_FILE
        if not sweep.exists():
            raise RuntimeError(f"ngspice wrote no sweep:\n{tail}")
        lines = sweep.read_text().splitlines()

    # Parse the named columns
    if len(lines) < 2:
        raise RuntimeError("ngspice wrote an empty sweep")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], 2):
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise RuntimeError(f"unreadable sweep line {number}: {line[:80]!r}") from None
        if len(row) != len(names):
            raise RuntimeError(f"sweep line {number} has {len(row)} of {len(names)} columns")
        rows.append(row)
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise RuntimeError("the sweep contains values that are not finite")
    return {name: data[:, index] for index, name in enumerate(names)}


def _simulate(model, length, corner, temp, vds, vsb, width, header):
    columns = _run(deck(model, length, vds, vsb, width, header))
    try:
        gate = columns["v(g)"]
        supply = columns["i(vd)"]
        quantity = {name: columns[f"{inner(model)}[{name}]"] for name in QUANTITIES}
    except KeyError as missing:
        raise RuntimeError(f"the sweep has no column {missing}") from None

    # Check the sweep grid
    vgs = np.abs(gate)
    grid = np.linspace(0.0, VGS_STOP, POINTS)
    if len(vgs) != POINTS or np.max(np.abs(vgs - grid)) > 1e-6:
        raise RuntimeError(f"the sweep has {len(vgs)} points, not the {POINTS} expected")

    # Take the drain current as a magnitude
    drain = quantity["id"] * np.sign(quantity["id"][-1])
    gm = quantity["gm"]
    gds = quantity["gds"]

    # Add the overlap capacitances because the BSIM4 cgg holds only the intrinsic part
    cgg = quantity["cgg"] + quantity["cgso"] + quantity["cgdo"] + quantity["cgbo"]

    # Reject a flat or unphysical sweep
    label = f"{model} L={length:g} {corner} {temp:g} C"
    if np.any(drain <= 0) or np.any(gm <= 0) or np.any(gds <= 0) or np.any(cgg <= 0):
        raise RuntimeError(f"{label}: the sweep has drain current, gm, gds or cgg at or below zero")
    if drain[-1] < 10 * drain[0]:
        raise RuntimeError(f"{label}: the drain current does not rise with VGS")
    if abs(abs(supply[-1]) - drain[-1]) > 0.02 * drain[-1]:
        raise RuntimeError(
            f"{label}: the inner drain current {drain[-1]:.4g} A does not match "
            f"the drain supply current {abs(supply[-1]):.4g} A")

    return Table(model, length, corner, temp, vds, vsb, width, vgs=vgs, id_w=drain / width,
                 gm_id=gm / drain, gds_id=gds / drain, cgg_w=cgg / width)


def _load(path, arguments, digest):
    try:
        with np.load(path, allow_pickle=False) as stored:
            if str(stored["digest"]) != digest:
                return None
            names = ("model", "length", "corner", "temp", "vds", "vsb", "width")
            for name, value in zip(names, arguments):
                if stored[name].item() != value:
                    return None
            arrays = {name: np.array(stored[name], dtype=float) for name in ARRAYS}
    except (OSError, KeyError, ValueError):
        return None
    if any(len(array) != POINTS or not np.all(np.isfinite(array)) for array in arrays.values()):
        return None
    return Table(*arguments, **arrays)


def _save(path, sheet, digest):
    path.parent.mkdir(parents=True, exist_ok=True)

    # Write to a private name first so that a reader never sees half a file
    handle, scratch = tempfile.mkstemp(dir=path.parent, suffix=".npz")
    try:
        with os.fdopen(handle, "wb") as stream:
            np.savez(stream, digest=digest, model=sheet.model, length=sheet.length,
                     corner=sheet.corner, temp=sheet.temp, vds=sheet.vds, vsb=sheet.vsb,
                     width=sheet.width, **{name: getattr(sheet, name) for name in ARRAYS})
        os.replace(scratch, path)
    except BaseException:
        Path(scratch).unlink(missing_ok=True)
        raise


def table(model, length, corner="tt", temp=None, vds=0.6, vsb=0.0, width=10.0):
    """gm/ID table of one kit device, from the cache or from a fresh ngspice sweep."""
    arguments = _arguments(model, length, corner, temp, vds, vsb, width)
    header = kit.header(corner, arguments[3])
    digest = hashlib.sha256(header.encode()).hexdigest()
    path = cache_path(*arguments)
    cached = _load(path, arguments, digest)
    if cached is not None:
        return cached
    sheet = _simulate(*arguments, header)
    _save(path, sheet, digest)
    return sheet


def width_for(model, length, current, gm_id, **table_args):
    """Width in um that carries the current (A) at the gm/ID (1/V)."""
    current = _positive("current", current)
    return current / table(model, length, **table_args).at("id_w", gm_id)


def vgs_for(model, length, gm_id, **table_args):
    return table(model, length, **table_args).at("vgs", gm_id)


def gm_for(current, gm_id):
    return _positive("current", current) * _positive("gm_id", gm_id)


def intrinsic_gain(model, length, gm_id, **table_args):
    sheet = table(model, length, **table_args)
    return _positive("gm_id", gm_id) / sheet.at("gds_id", gm_id)


def cgg_for(model, length, width, gm_id, **table_args):
    """Gate capacitance in F, intrinsic plus overlap, of a device of the width in um."""
    width = _positive("width", width)
    return width * table(model, length, **table_args).at("cgg_w", gm_id)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m wakeref.gmid", description="Print the gm/ID table of one kit device.")
    parser.add_argument("model", help=", ".join(MODELS))
    parser.add_argument("length", type=float, help="channel length in um")
    parser.add_argument("--corner", default="tt", choices=list(kit.CORNERS))
    parser.add_argument("--temp", type=float, help="temperature in C (default: the corner's)")
    parser.add_argument("--vds", type=float, default=0.6, help="|VDS| in V")
    options = parser.parse_args(argv)
    try:
        sheet = table(options.model, options.length, options.corner, options.temp, options.vds)
    except (ValueError, RuntimeError) as problem:
        print(f"gmid: {problem}", file=sys.stderr)
        return 1

    # Print every 0.1 V of VGS
    start, stop = sheet.branch()
    print(f"{sheet.model}  W={sheet.width:g} um  L={sheet.length:g} um  "
          f"{sheet.corner} {sheet.temp:g} C  |VDS|={sheet.vds:g} V  |VSB|={sheet.vsb:g} V")
    print(f"lookups accept gm/ID from {sheet.gm_id[stop - 1]:.2f} to {sheet.gm_id[start]:.2f} /V "
          f"(|VGS| from {sheet.vgs[start]:.3f} V)")
    print(f"{'|VGS| V':>8} {'gm/ID 1/V':>10} {'ID/W uA/um':>12} {'gds/ID 1/V':>11} {'Cgg/W fF/um':>12}")
    for index in range(0, POINTS, round(0.1 / VGS_STEP)):
        print(f"{sheet.vgs[index]:8.2f} {sheet.gm_id[index]:10.2f} {sheet.id_w[index] * 1e6:12.4g} "
              f"{sheet.gds_id[index]:11.4g} {sheet.cgg_w[index] * 1e15:12.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
