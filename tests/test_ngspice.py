"""ngspice runner tests"""

import math
import stat
import time

import pytest

from wakeref import ngspice
from wakeref.ngspice import SimulationError

RC_DECK = """RC time constant
V1 in 0 PWL(0 0 1n 1)
R1 in out 10k
C1 out 0 1n
.tran 20n 60u
.meas tran tau WHEN v(out)={level} RISE=1
.meas tran vfinal FIND v(out) AT=55u
.end
"""


def fake_program(folder, body):
    """Stand-in executable for the failure paths that ngspice itself can't show quickly."""
    path = folder / "fake_ngspice"
    path.write_text("#!/bin/sh\n" + body + "\n")
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return str(path)


# Real runs

def test_rc_time_constant(tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text(RC_DECK.format(level=1 - math.exp(-1)))
    text = ngspice.run(deck, tmp_path / "rc.log")
    tau = ngspice.value(text, "tau") - 0.5e-9
    print(f"ngspice: RC time constant {tau * 1e6:.4f} us, expected 10 us")
    assert tau == pytest.approx(10e-6, rel=0.01)
    assert ngspice.value(text, "VFINAL") == pytest.approx(1 - math.exp(-5.5), rel=0.01)
    assert (tmp_path / "rc.log").read_text() == text


def test_spiceinit(tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text(RC_DECK.format(level=0.5))
    ngspice.run(deck, tmp_path / "rc.log")
    lines = (tmp_path / ".spiceinit").read_text().splitlines()
    print(f"ngspice: .spiceinit holds {lines}")
    assert lines == ["set num_threads=1", "set ng_nomodcheck", "set ngbehavior=hsa"]


def test_syntax_error(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("Broken deck\nV1 in 0 1\nR1 in out\nC1 out 0 1n foo=\n.tran 1n 1u\n.end\n")
    print("ngspice: a deck with a syntax error raises")
    with pytest.raises(SimulationError):
        ngspice.run(deck, tmp_path / "broken.log")
    assert (tmp_path / "broken.log").read_text()


def test_unknown_subcircuit(tmp_path):
    deck = tmp_path / "unknown.sp"
    deck.write_text("Unknown subcircuit\nV1 in 0 1\nR1 in out 1k\nX1 out 0 nokit\n.tran 1n 1u\n.end\n")
    print("ngspice: an unknown subcircuit raises")
    with pytest.raises(SimulationError):
        ngspice.run(deck, tmp_path / "unknown.log")


def test_failed_measure(tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text(RC_DECK.format(level=2))
    print("ngspice: a measure that never triggers voids the run")
    with pytest.raises(SimulationError, match="tau"):
        ngspice.run(deck, tmp_path / "rc.log")


def test_missing_include(tmp_path):
    deck = tmp_path / "include.sp"
    deck.write_text("Missing include\n.include absent.spice\nV1 in 0 1\nR1 in 0 1k\n.op\n.end\n")
    print("ngspice: a missing include voids the run")
    with pytest.raises(SimulationError):
        ngspice.run(deck, tmp_path / "include.log")


def test_missing_deck(tmp_path):
    print("ngspice: a missing deck raises")
    with pytest.raises(SimulationError, match="no deck"):
        ngspice.run(tmp_path / "absent.sp", tmp_path / "absent.log")


# Failure paths of the program

def test_missing_program(tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text(RC_DECK.format(level=0.5))
    print("ngspice: a missing simulator raises")
    with pytest.raises(SimulationError, match="not installed"):
        ngspice.run(deck, tmp_path / "rc.log", program="nokit-ngspice")


def test_exit_code(tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text(RC_DECK.format(level=0.5))
    program = fake_program(tmp_path, "echo 'tau = 1.0e-05'\nexit 3")
    print("ngspice: a non-zero exit raises")
    with pytest.raises(SimulationError, match="code 3"):
        ngspice.run(deck, tmp_path / "rc.log", program=program)


def test_timeout(tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text(RC_DECK.format(level=0.5))
    program = fake_program(tmp_path, "echo started\nsleep 20\necho finished")
    print("ngspice: a run past its time limit raises")
    start = time.monotonic()
    with pytest.raises(SimulationError, match="ran out"):
        ngspice.run(deck, tmp_path / "rc.log", timeout=1, program=program)
    log = (tmp_path / "rc.log").read_text()
    assert "started" in log and "finished" not in log
    assert time.monotonic() - start < 10


def test_notes_pass(tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text(RC_DECK.format(level=0.5))
    program = fake_program(tmp_path, "\n".join([
        "echo 'Note: Compatibility modes selected: hs a'",
        "echo 'Warning: a parameter error was corrected'",
        "echo 'Circuit: trim error bench'",
        "echo 'error_mv = 1.2e+00'",
        "echo 'tau = 1.0e-05'",
    ]))
    text = ngspice.run(deck, tmp_path / "rc.log", program=program)
    print("ngspice: notes, warnings and figures named error pass")
    assert ngspice.value(text, "error_mv") == 1.2


# Lines that void a run

@pytest.mark.parametrize("line", [
    "Error: unknown subckt: x1 out 0 nosub",
    "ERROR: fatal error in ngspice, exit(1)",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-06, timestep = 1.25e-20",
    "tran simulation(s) aborted",
    "Error: no such vector v(missing)",
    " .meas tran tau when v(out)=2 rise=1 failed!",
    "Fatal: out of memory",
    "Unable to open file absent.spice",
    "vref16 = failed",
    "no simulations run!",
])
def test_voiding_lines(line):
    print(f"ngspice: {line.strip()[:50]!r} voids a run")
    assert ngspice.problems(f"Circuit: bench\n{line}\ntau = 1e-5\n") == [line.strip()]


@pytest.mark.parametrize("line", [
    "Note: Compatibility modes selected: hs a",
    "Warning: singular matrix error was recovered",
    "Circuit: trim error bench",
    "error_mv            =  1.200000e+00",
    "total_errors = 0",
    "No. of Data Rows : 2011",
])
def test_harmless_lines(line):
    print(f"ngspice: {line.strip()[:50]!r} is harmless")
    assert ngspice.problems(line + "\n") == []


# Reading figures

def test_values():
    text = ("vref16              =  6.041234e-01\n"
            "avg = 6.0e-01 from=  1.0e-05 to=  2.0e-05\n"
            "T_HALF = 4.96826e-07\n"
            "tau = failed\n"
            "vref16 = 6.05e-01\n")
    figures = ngspice.values(text)
    print(f"ngspice: figures {figures}")
    assert figures == {"vref16": 0.605, "avg": 0.6, "t_half": 4.96826e-07}


def test_value_refusals():
    print("ngspice: missing and non-numeric figures raise")
    with pytest.raises(SimulationError, match="no figure"):
        ngspice.value("other = 1\n", "tau")
    with pytest.raises(SimulationError, match="not a number"):
        ngspice.value("tau = failed\n", "tau")
    with pytest.raises(SimulationError, match="not a number"):
        ngspice.value("tau = 1e-5\ntau = nan\n", "tau")
