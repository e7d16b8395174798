"""Command benches: trim, temperature coefficient, whole macro, model"""

import argparse
import sys

from wakeref import macro, ngspice, tcbox, trim


def measure_trim():
    """Untrimmed VREF at code 16, the code, and VREF at that code."""
    print("power-up at code 16", file=sys.stderr)
    v16 = macro.power_up(trim.MID_CODE, "untrimmed")[0]
    code = trim.code_for(v16)
    print(f"trimmed code {code}", file=sys.stderr)
    vref = macro.power_up(code, "trimmed")[0]
    return v16, code, vref


def run_trim():
    v16, code, vref = measure_trim()
    print(f"untrimmed_mv = {trim.error_mv(v16):.4f}")
    print(f"code = {code}")
    print(f"trim_bits = {code:05b}")
    print(f"vref_trimmed = {vref:.6f}")
    print(f"error_mv = {trim.error_mv(vref):.4f}")


def run_tc():
    code, volts, tc = macro.measure_tc()
    for temp, volt in zip(macro.TEMPERATURES, volts):
        print(f"vref_{temp}c = {volt:.6f}")
    print(f"code = {code}")
    print(f"tc_ppm = {tc:.3f}")


def run_whole():
    """Trim, then one transient through PD, a trim change and PD again."""
    print("trim procedure", file=sys.stderr)
    v16 = macro.power_up(trim.MID_CODE, "untrimmed")[0]
    code = trim.code_for(v16)
    head, folder, vdd = macro.setting()

    # Bits switch from 16 to the code at 40 us; PD pulses high from 70 to 90 us
    bits = []
    for bit in range(5):
        start, end = (vdd if trim.MID_CODE >> bit & 1 else 0), (vdd if code >> bit & 1 else 0)
        bits.append(f"Vt{bit} d{bit} 0 pwl(0 {start} 40u {start} 40.01u {end})\nRt{bit} d{bit} t{bit} 1k")
    lines = ["* Whole macro through every mode", head, f"Vdd vdd 0 pwl(0 0 1u {vdd})",
             f"Vpd dpd 0 pwl(0 {vdd} 5u {vdd} 5.01u 0 70u 0 70.01u {vdd} 90u {vdd} 90.01u 0)", "Rpd dpd pd 1k",
             *bits, "Xdut vref pd t4 t3 t2 t1 t0 vdd 0 wakeref", "Cload vref 0 2p", ".control", "set num_threads=1",
             "option reltol=1e-4", "save v(vref)", "tran 20n 130u 0 100n",
             "meas tran vref_code16 avg v(vref) from=35u to=40u",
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
    # Import the fit here, because its scipy import costs every trim and tc run half a second of CPU
    from wakeref import model

    model.report(*model.compare())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m wakeref.bench")
    parser.add_argument("bench", choices=("trim", "tc", "whole", "model", "deck"))
    parser.add_argument("deck", nargs="?", help="the deck, for the bench deck")
    args = parser.parse_args(argv)
    if args.bench == "deck" and not args.deck:
        parser.error("the bench deck needs the path of a deck")
    try:
        if args.bench == "deck":
            macro.run_deck(args.deck)
        else:
            {"trim": run_trim, "tc": run_tc, "whole": run_whole, "model": run_model}[args.bench]()
    except (trim.TrimError, ngspice.SimulationError, tcbox.TcError, RuntimeError, ValueError) as error:
        print(f"bench {args.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
