"""Pins of the views handed over: subcircuit, xschem symbol and LEF"""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LEF = ROOT / "build/layout/wakeref.lef"


def subcircuit_ports():
    match = re.search(r"^\.subckt wakeref (.*)$", (ROOT / "netlist/wakeref.spice").read_text(), re.M)
    assert match, "netlist/wakeref.spice has no subcircuit wakeref"
    return match[1].split()


def symbol_pins():
    text = (ROOT / "netlist/wakeref.sym").read_text()
    return re.findall(r"^B 5 .*\{name=(\w+) dir=\w+\}$", text, re.M)


def lef_pins():
    assert LEF.exists(), f"no {LEF}: run make gds first"
    text = LEF.read_text()
    pins = re.findall(r"^\s*PIN (\w+)$", text, re.M)
    uses = dict(re.findall(r"^\s*PIN (\w+)$.*?^\s*USE (\w+) ;", text, re.M | re.S))
    return pins, uses


def test_symbol_pins_follow_the_subcircuit():
    ports, pins = subcircuit_ports(), symbol_pins()
    print(f"views: subcircuit {ports}, symbol {pins}")
    assert pins == ports


def test_lef_pins_follow_the_subcircuit():
    pins, uses = lef_pins()
    print(f"views: LEF {pins}, supplies {uses.get('VDD')} and {uses.get('GND')}")
    assert pins == subcircuit_ports()
    assert uses["VDD"] == "POWER"
    assert uses["GND"] == "GROUND"


def test_lef_pins_reach_the_edge():
    text = LEF.read_text()
    width, height = map(float, re.search(r"^\s*SIZE (\S+) BY (\S+) ;", text, re.M).groups())
    for name, body in re.findall(r"^\s*PIN (\w+)$(.*?)^\s*END \1$", text, re.M | re.S):
        boxes = [tuple(map(float, box)) for box in re.findall(r"RECT (\S+) (\S+) (\S+) (\S+) ;", body)]
        touching = [box for box in boxes if box[0] <= 0 or box[1] <= 0 or box[2] >= width or box[3] >= height]
        print(f"views: pin {name} has {len(boxes)} shapes, {len(touching)} on the {width} x {height} um outline")
        assert touching, f"pin {name} does not reach the macro's edge"
