# Trim ladder

The trim ladder turns the output-branch current of the reference into VREF. The current I_O enters TOP and flows to GND through R3, a string of 246 identical res_high_po units (w = 1 um, l = 2.33 um, 1136.6 Ω each at typical and 27 C). The lower 215 units form the bottom section and the upper 31 are the tap segments. Tap k lies k segments above the bottom section, so tap 0 is the top of the bottom section and tap 31 is TOP. The selected tap gives

    VREF(code) = I_O * Rseg * (215 + code)

so one step is 1/231 of the code-16 value (0.433 %, or 2.6 mV at 0.600 V). With I_O = 2.3 uA, code 16 gives 0.604 V. I_O scales as 1/R with the resistor corner, so the step and the code-16 value track the core resistors rather than the sheet resistance.

Every piece of R3 is the same unit. The head of a unit (299.5 Ω) has no tempco while the body has +514 ppm/C, and because the head share is 26.3 % in every piece, the string has the same tempco at every code (428 ppm/C from 0 to 110 C at typical).

A binary tree of 62 transmission gates connects one tap to VREF. Level 1 chooses between taps 2k and 2k+1 with T0, and level 5 chooses between the two halves with T4, so the binary code T4..T0 selects the tap of the same number. Five long-channel inverters make the complements. While PD is high an NMOS clamps VREF to GND. The ladder draws no current from VDD but leakage.

## Ports

| Port | Direction | Description |
|---|---|---|
| TOP | input | output-branch current I_O, about 2.3 uA |
| VREF | output | selected tap, high impedance (up to 333 kΩ), loaded by 2 pF |
| PD | input | power-down, active high, clamps VREF to GND |
| T0 to T4 | input | trim code, T0 is the least significant bit, CMOS levels of VDD |
| VDD | supply | 1.62 V to 1.98 V, feeds the inverters and the switch wells |
| GND | ground | string bottom, resistor substrate, NMOS bodies |

## Devices

| Device | Size (um) | Reason |
|---|---|---|
| String unit, res_high_po | w = 1, l = 2.33 | head under a third of a segment, 1136.6 Ω within 0.03 % of target |
| Switch nfet_01v8 | 1 / 0.15 | small junctions on the taps and small gates on the bit lines, which keep supply ripple off the taps, at 8.7 kΩ per gate at ss, 0 C and 0.65 V |
| Switch pfet_01v8 | 1 / 0.15 | nfet width, so its well leakage offsets the nfet junction leakage and the gate kicks cancel |
| Inverter nfet_01v8 | 1 / 2 | long channel for leakage |
| Inverter pfet_01v8 | 2 / 2 | long channel, rises its bit line in 10 ns at ss |
| Clamp nfet_01v8 | 4 / 1 | holds VREF under 3 mV against the full branch current |

The switches use the minimum length because an off gate sits at least 0.5 V beyond its channel (0 V against taps of 0.5 to 0.72 V, or VDD against them). Their channel leakage is then negligible at any length, and the leakage that remains is that of the junctions. A minimum-length inverter would leak 234 nA at ff, 110 C and 1.98 V, against about 10 pA for the 2 um devices.

The long nets carry estimated wire capacitors (Cwire_ followed by the net name) at 0.1 fF per um. Each comment gives the assumed length: 80 um for TOP, 150 um for VREF, 25 um for a tap line, 10 to 80 um for the tree nodes and 160 um for a bit line. Remove them once the block is drawn and extracted.

## Netlist

The file netlist/ladder.spice is generated. To change a size, edit the tables in netlist/gen_ladder.py and run `python3 netlist/gen_ladder.py` from the project root. The script solves the unit length from the kit's res_high_po model at typical and 27 C, fails if a segment or the bottom section misses its target by more than 0.5 % or if the head exceeds a third of a segment, and writes the netlist with the reason beside each device.

## Testbench

The deck bench/ladder_codes.sp feeds 2.3 uA into TOP from an ideal current source, loads VREF with 2 pF and drives T0 to T4 and PD from PWL sources through 1 kΩ with 1 ns edges. It steps the code from 0 to 31 at 10 us a code, which leaves at least 7 us of margin over the slowest settling to 0.1 mV, and raises PD for the last 20 us. It prints vref_code16, step_min_pct and step_max_pct (smallest and largest of the 31 steps as a percentage of the code-16 value), vref_pd, and idd_pd_na (the VDD current with PD high).

The deck includes only the ladder netlist, because the sign-off tool supplies the models. To run it by hand, write a header with `kit.header(corner)` from the wakeref package and include it in a copy of the deck. Note that the deck sets reltol to 1e-4, because the default leaves a numerical drift of 16 uV on each 2.6 mV step.

## Results

All figures are from the schematic with estimated wire loads. The tt corner is 27 C and 1.8 V, ss is 0 C and 1.62 V with high resistance, and ff is 110 C and 1.98 V with low resistance.

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| VREF at code 16 (vref_code16) | 603.87 mV | 671.71 mV | 543.14 mV | ladder_codes at each corner |
| Smallest step (step_min_pct) | 0.43287 % | 0.43278 % | 0.43283 % | ladder_codes at each corner |
| Largest step (step_max_pct) | 0.43295 % | 0.43301 % | 0.43309 % | ladder_codes at each corner |
| VREF with PD high and I_O still on (vref_pd) | 2.18 mV | 2.24 mV | 2.69 mV | ladder_codes at each corner |
| VDD current with PD high (idd_pd_na) | 0.31 nA | 0.23 nA | 1.50 nA | ladder_codes at each corner |
| Slowest settling of a code step to 0.1 mV | 2.43 us | 2.92 us | 2.11 us | ladder_codes waveform at each corner |
| Worst tap resistance at VREF (code 31) | | 332.9 kΩ | | AC current probe on VREF at 1 Hz, every code, ss |
| Settling from PD falling at code 31, to 3 mV | | 4.76 us | | transient with 2 pF at ss |
| Settling from PD falling at code 31, to 0.1 mV | | 7.76 us | | transient with 2 pF at ss |
| VREF shift from switch leakage, 110 C | −0.10 mV | | −0.08 mV | operating point against a copy with no switch junctions, tt and ff at 110 C |

The worst tap resistance, the settling from PD and the leakage shift came from decks run by hand around the same netlist, and they are not part of the project's benches.

## Notes

- The testbench holds I_O at 2.3 uA at every corner, so VREF follows the resistor corner (671.7 mV at ss and 543.1 mV at ff). In the macro I_O scales as 1/R and VREF stays near 0.6 V. The ss figures are therefore pessimistic for the switches, whose top tap sits at 0.72 V instead of about 0.64 V.
- The settling from PD is slower than the tap resistance and 2 pF suggest (a time constant of 0.88 us rather than 0.68 us), because the switch tree and the tap lines add about 0.6 pF at the top tap. Larger switches would lower the resistance but add more capacitance.
- Of the 1.50 nA at ff, about 0.25 nA is the simulator's gmin across the reverse-biased switch junctions. With gmin at 1e-15 S, the ladder draws 1.21 nA into the switch wells and 0.04 to 0.06 nA through the five inverters (7.5 pA each with the bit high, 11 pA with the bit low), and the figure does not change when I_O is removed.
- The ss VDD current (0.23 nA) is almost entirely gmin.
- Because the nfet and pfet junctions of the switches leak in opposite directions, the net VREF shift at 110 C is under 0.1 mV. A switch length of 0.5 um gives the same shift within 1 uV, which confirms that the channel does not leak.
