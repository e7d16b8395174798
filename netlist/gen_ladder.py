#!/usr/bin/env python3
"""Trim ladder netlist generator"""

import sys
from pathlib import Path

# Output branch and trim step
CURRENT = 4.6e-6
VREF_MID = 0.604
MID_CODE = 16
BOTTOM_STEPS = 215
BITS = 5
TAPS = 2**BITS
TOLERANCE = 0.005

# res_high_po model card at typical, body tempco referred to 30 C
SHEET = 325.0
HEAD_SHEET = 345.8312
HEAD_WIDENING = 0.1558
BODY_NARROWING = 0.001
END_LENGTH = 0.247
TC1 = 0.514e-3
TC2 = 1.22e-6
TNOM = 30.0
GRID = 0.005

# Resistor unit
TEMP = 27.0
WIDTH = 2.85

# Build the bottom section from segment units, so the head share and the tempco are the
# same at every code.
BOTTOM_PIECES = 215

# Device sizes in um, with the reason written beside each device
MOSFETS = {
    "switch_n": ("nfet_01v8", 1, 0.15, "tree switch"),
    "switch_p": ("pfet_01v8", 1, 0.15, "tree switch"),
    "inverter_n": ("nfet_01v8", 1, 2, "long, low leakage"),
    "inverter_p": ("pfet_01v8", 2, 2, "long, low leakage"),
    "clamp": ("nfet_01v8", 8, 1, "PD clamp"),
}
GROUP_REASONS = {
    "inverters": "Long channels keep the off leakage near 10 pA at ff 110 C and still swing a bit line in 10 ns at ss.",
    "switches": ("Transmission gates of 1 um at minimum length. The tree carries no DC current, so its on-resistance only adds to the "
                 "output time constant, and the small junctions on the VDD well and the small gates on the bit lines "
                 "keep supply ripple off the taps."),
    "clamp": "Holds VREF under 3 mV against the full output current of both MO units, with about 80 pA of junction leakage when off.",
}
DIFFUSION = 0.29

# Wire loads, 0.1 fF per um of estimated route
WIRE_CAP = 0.1e-15
WIRES = {
    "TOP": (80, "from the output mirror to the top of the string"),
    "VREF": (150, "from the tree output to the macro pin"),
    "tap": (25, "from the string to a first-level switch"),
    "level1": (10, "between switch levels 1 and 2"),
    "level2": (20, "between switch levels 2 and 3"),
    "level3": (40, "between switch levels 3 and 4"),
    "level4": (80, "between switch levels 4 and 5"),
    "bit": (160, "across the full width of the tree"),
}


def resistance(length, width=WIDTH, temp=TEMP):
    body_width = width - BODY_NARROWING
    head = HEAD_SHEET / (body_width + HEAD_WIDENING)
    delta = temp - TNOM
    scale = 1 + TC1 * delta + TC2 * delta**2
    return head + SHEET * (length + END_LENGTH) / body_width * scale


def length_for(target):
    head = resistance(-END_LENGTH)
    per_um = resistance(1 - END_LENGTH) - head
    return round(((target - head) / per_um - END_LENGTH) / GRID) * GRID


def number(value):
    return f"{round(value, 4):g}"


def mosfet(name, kind, drain, gate, source, bulk):
    model, width, length, reason = MOSFETS[kind]
    area = number(DIFFUSION * width)
    perimeter = number(2 * (width + DIFFUSION))
    return (
        f"X{name} {drain} {gate} {source} {bulk} sky130_fd_pr__{model} "
        f"w={number(width)} l={number(length)} ad={area} as={area} "
        f"pd={perimeter} ps={perimeter} $ {reason}"
    )


def wire(net, kind):
    length, where = WIRES[kind]
    farads = length * WIRE_CAP
    return f"Cwire_{net} {net} GND {number(farads * 1e15)}f $ {length} um"


def comment(text, width=100):
    """A SPICE comment block wrapped at the given width."""
    words, rows, row = text.split(), [], "*"
    for word in words:
        if len(row) + 1 + len(word) > width:
            rows.append(row)
            row = "*"
        row += " " + word
    rows.append(row)
    return "\n".join(rows)


def tap(index):
    return "TOP" if index == TAPS - 1 else f"tap{index}"


def node(level, index):
    return "VREF" if level == BITS else f"level{level}_{index}"


def main():
    # Size the resistor units
    segment_target = VREF_MID / ((BOTTOM_STEPS + MID_CODE) * CURRENT)
    piece_target = segment_target * BOTTOM_STEPS / BOTTOM_PIECES
    segment_length = length_for(segment_target)
    piece_length = length_for(piece_target)
    segment = resistance(segment_length)
    bottom = resistance(piece_length) * BOTTOM_PIECES
    head = resistance(-END_LENGTH)

    # Check the units against their targets
    checks = [
        ("segment", segment, segment_target, segment_length),
        ("bottom section", bottom, segment_target * BOTTOM_STEPS, piece_length),
    ]
    for label, value, target, length in checks:
        error = value / target - 1
        print(f"{label}: l = {length:g} um, {value:.1f} ohm, target {target:.1f} ohm, "
              f"error {100 * error:+.3f} %")
        if abs(error) > TOLERANCE:
            sys.exit(f"{label} misses its target by more than {100 * TOLERANCE:g} %")
    if head > segment / 3:
        sys.exit(f"head of {head:.0f} ohm exceeds a third of a segment")
    print(f"head {head:.1f} ohm, {100 * head / segment:.1f} % of a segment")

    segment_group = (f"w={number(WIDTH)} keeps the {head:.0f} ohm head at {100 * head / segment:.0f} % of a segment, "
                     f"and l gives {segment:.1f} ohm, one step of VREF.")
    piece_group = ("The same unit as a tap segment, so the head share and the tempco do not move with the code.")
    if BOTTOM_PIECES != BOTTOM_STEPS:
        piece_group = f"{BOTTOM_PIECES} equal pieces, so the head share and the tempco match the tap segments."

    # Start the netlist and write the bit complements
    lines = [
        "* Trim ladder",
        "* Generated by netlist/gen_ladder.py. Edit the script and run it again "
        "instead of editing this file.",
        "",
        ".subckt ladder TOP VREF PD T0 T1 T2 T3 T4 VDD GND",
        "",
        "* Bit complements",
        comment(GROUP_REASONS["inverters"]),
    ]
    for bit in range(BITS):
        lines.append(mosfet(f"inverter{bit}_n", "inverter_n", f"T{bit}_b", f"T{bit}", "GND", "GND"))
        lines.append(mosfet(f"inverter{bit}_p", "inverter_p", f"T{bit}_b", f"T{bit}", "VDD", "VDD"))

    # Write the resistor string
    lines += ["", "* Bottom section", comment(piece_group)]
    below = "GND"
    for piece in range(1, BOTTOM_PIECES + 1):
        above = "tap0" if piece == BOTTOM_PIECES else f"bottom{piece}"
        lines.append(f"Xbottom{piece} {above} {below} GND sky130_fd_pr__res_high_po_2p85 "
                     f"l={number(piece_length)} $ bottom piece")
        below = above

    lines += ["", "* Tap segments", comment(segment_group)]
    for index in range(1, TAPS):
        lines.append(f"Xsegment{index} {tap(index)} {tap(index - 1)} GND sky130_fd_pr__res_high_po_2p85 "
                     f"l={number(segment_length)} $ one step")

    # Write the switch tree, tap 2k on the even side and 2k+1 on the odd side
    for level in range(1, BITS + 1):
        bit = level - 1
        lines += ["", f"* Switch level {level}, selected by T{bit}"]
        if level == 1:
            lines.append(comment(GROUP_REASONS["switches"]))
        for index in range(TAPS >> level):
            output = node(level, index)
            for side, select in (("even", 0), ("odd", 1)):
                child = 2 * index + select
                source = tap(child) if level == 1 else node(level - 1, child)
                on, off = (f"T{bit}", f"T{bit}_b") if select else (f"T{bit}_b", f"T{bit}")
                name = f"level{level}_{index}_{side}"
                lines.append(mosfet(f"{name}_n", "switch_n", output, on, source, "GND"))
                lines.append(mosfet(f"{name}_p", "switch_p", output, off, source, "VDD"))

    # Write the clamp and the wire loads
    lines += ["", "* Power-down clamp", comment(GROUP_REASONS["clamp"])]
    lines.append(mosfet("clamp", "clamp", "VREF", "PD", "GND", "GND"))

    lines += ["", "* Estimated wire loads, 0.1 fF per um of route"]
    lines += [f"* {kind}: {length} um {where}" for kind, (length, where) in WIRES.items()]
    lines.append(wire("TOP", "TOP"))
    lines.append(wire("VREF", "VREF"))
    for index in range(TAPS - 1):
        lines.append(wire(tap(index), "tap"))
    for level in range(1, BITS):
        for index in range(TAPS >> level):
            lines.append(wire(node(level, index), f"level{level}"))
    for bit in range(BITS):
        lines.append(wire(f"T{bit}", "bit"))
        lines.append(wire(f"T{bit}_b", "bit"))

    lines += ["", ".ends ladder", ""]

    # Write the netlist beside this script
    path = Path(__file__).with_name("ladder.spice")
    path.write_text("\n".join(lines))
    switches = sum(1 for line in lines if line.startswith("Xlevel") and line.split()[0].endswith("_n"))
    print(f"{switches} transmission gates, {BOTTOM_PIECES + TAPS - 1} resistors")
    print(f"wrote {path}")


if __name__ == "__main__":
    main()
