"""Batch ngspice runs"""

import os
import re
import shutil
import signal
import subprocess
from pathlib import Path

SPICEINIT = ("set num_threads=1", "set ng_nomodcheck", "set ngbehavior=hsa")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([^\s=]+)\s*=\s*(\S+)")

# Notes, warnings and the echoed title may mention an error without voiding the run
GENERAL = [re.compile(r"\berror\b", re.I), re.compile(r"\bfatal\b", re.I)]
VOIDING = [
    re.compile(r"timestep too small", re.I),
    re.compile(r"simulations?\s*(\(s\))?\s*aborted", re.I),
    re.compile(r"no such vector", re.I),
    re.compile(r"\bfailed!", re.I),
    re.compile(r"unable to open", re.I),
    re.compile(r"no simulations run", re.I),
]
NOTE = re.compile(r"^\s*(note\b|warning\b|circuit:)", re.I)


class SimulationError(RuntimeError):
    pass


def spiceinit(folder):
    path = Path(folder) / ".spiceinit"
    path.write_text("\n".join(SPICEINIT) + "\n")
    return path


def problems(text):
    """Lines of ngspice output that void the results of a run."""
    found = []
    for line in text.splitlines():
        figure = FIGURE.match(line)
        if figure and figure[2].lower().startswith("failed"):
            found.append(line.strip())
            continue
        if any(pattern.search(line) for pattern in VOIDING):
            found.append(line.strip())
            continue
        if figure and re.fullmatch(NUMBER, figure[2]):
            continue
        if not NOTE.match(line) and any(pattern.search(line) for pattern in GENERAL):
            found.append(line.strip())
    return found


def run(deck_path, log_path, timeout=600, program="ngspice"):
    deck = Path(deck_path).resolve()
    log = Path(log_path)
    if not deck.is_file():
        raise SimulationError(f"no deck at {deck}")
    executable = shutil.which(program)
    if executable is None:
        raise SimulationError(f"{program} is not installed or not on the PATH")
    spiceinit(deck.parent)

    # Run in the deck folder so that relative includes and .spiceinit are found,
    # in a session of its own so that a time-out also ends anything it started
    try:
        process = subprocess.Popen(
            [executable, "-b", deck.name], cwd=deck.parent, stdin=subprocess.DEVNULL,
            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, start_new_session=True)
    except OSError as error:
        raise SimulationError(f"cannot start {executable}: {error}") from None
    try:
        output, _ = process.communicate(timeout=timeout)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        output, _ = process.communicate()
        log.write_text(output.decode(errors="replace"))
        raise SimulationError(f"ngspice ran out of its {timeout} s on {deck.name}; see {log}") from None
    except BaseException:
        os.killpg(process.pid, signal.SIGKILL)
        process.wait()
        raise
    text = output.decode(errors="replace")
    log.write_text(text)

    if process.returncode != 0:
        raise SimulationError(f"ngspice exited with code {process.returncode} on {deck.name}; see {log}")
    found = problems(text)
    if found:
        raise SimulationError(f"ngspice run of {deck.name} is void: {found[0]}; see {log}")
    return text


def values(text):
    figures = {}
    for line in text.splitlines():
        figure = FIGURE.match(line)
        if figure and re.fullmatch(NUMBER, figure[2]):
            figures[figure[1].lower()] = float(figure[2])
    return figures


def value(text, name):
    found = [figure[2] for figure in map(FIGURE.match, text.splitlines())
             if figure and figure[1].lower() == name.lower()]
    if not found:
        raise SimulationError(f"no figure {name} in the ngspice output")
    if not re.fullmatch(NUMBER, found[-1]):
        raise SimulationError(f"figure {name} is not a number: {found[-1]!r}")
    return float(found[-1])
