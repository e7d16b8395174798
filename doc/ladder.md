# Trim ladder

The trim ladder turns the output-branch current of the reference into VREF. The current I_O, from the two MO units of the mirror, enters TOP and flows to GND through R3, a string of 246 identical res_high_po units (w = 2.85 um, l = 3.735 um, 568.6 Ω each at typical and 27 C). The lower 215 units form the bottom section and the upper 31 are the tap segments. Tap k lies k segments above the bottom section, so tap 0 is the top of the bottom section and tap 31 is TOP. The selected tap gives

    VREF(code) = I_O * Rseg * (215 + code)

so one step is 1/231 of the code-16 value (0.433 %, or 2.6 mV at 0.600 V). With I_O = 4.6 uA, code 16 gives 0.604 V. I_O scales as 1/R with the resistor corner, so the step and the code-16 value track the core resistors rather than the sheet resistance.

Every piece of R3 is the same unit. The head of a unit (115.1 Ω) has no tempco while the body has +514 ppm/C, and because the head share is 20.2 % in every piece, the string has the same tempco at every code (about 410 ppm/C at typical, the model fit's r3tc1).

The string is half the resistance that a one-unit output copy would need, so the tap resistance that VREF settles through into its 2 pF load is halved as well. The resistance at the tap is VREF/I_O whatever the string, so only a larger I_O shortens that time constant. At a segment of 568.6 Ω the 1 um unit's head would be 53 % of a segment, so the units are 2.85 um wide, one of the widths that Magic draws.

A binary tree of 62 transmission gates connects one tap to VREF. Level 1 chooses between taps 2k and 2k+1 with T0, and level 5 chooses between the two halves with T4, so the binary code T4..T0 selects the tap of the same number. Five long-channel inverters make the complements. While PD is high an NMOS clamps VREF to GND. The ladder draws no current from VDD but leakage.

## Ports

| Port | Direction | Description |
|---|---|---|
| TOP | input | output-branch current I_O, about 4.6 uA |
| VREF | output | selected tap, high impedance (about 140 kΩ of string at code 31, plus the switch tree), loaded by 2 pF |
| PD | input | power-down, active high, clamps VREF to GND |
| T0 to T4 | input | trim code, T0 is the least significant bit, CMOS levels of VDD |
| VDD | supply | 1.62 V to 1.98 V, feeds the inverters and the switch wells |
| GND | ground | string bottom, resistor substrate, NMOS bodies |

## Devices

| Device | Size (um) | Reason |
|---|---|---|
| String unit, res_high_po_2p85 | l = 3.735 (w = 2.85) | head under a third of a segment, 568.6 Ω within 0.04 % of target |
| Switch nfet_01v8 | 1 / 0.15 | small junctions on the taps and small gates on the bit lines, which keep supply ripple off the taps, at 8.7 kΩ per gate at ss, 0 C and 0.65 V |
| Switch pfet_01v8 | 1 / 0.15 | nfet width, so its well leakage offsets the nfet junction leakage and the gate kicks cancel |
| Inverter nfet_01v8 | 1 / 2 | long channel for leakage |
| Inverter pfet_01v8 | 2 / 2 | long channel, rises its bit line in 10 ns at ss |
| Clamp nfet_01v8 | 8 / 1 | holds VREF under 3 mV against the full output current of both MO units |

The switches use the minimum length because an off gate sits at least 0.5 V beyond its channel (0 V against taps of 0.5 to 0.72 V, or VDD against them). Their channel leakage is then negligible at any length, and the leakage that remains is that of the junctions. A minimum-length inverter would leak 234 nA at ff, 110 C and 1.98 V, against about 10 pA for the 2 um devices.

The block is drawn by `layout/ladder.py`: R3 as one serpentine array of equal res_high_po_2p85 units in a frame of dummies, the tap segments in the row next to the switch tree, the tree over the taps at the array's pitch so that each tap rises straight to its first-level switch, and the inverters and the PD clamp beside it. The schematic carries no wire capacitors. Every bench of the macro simulates the extracted block, whose wiring is 1,079 fF in all (sign-off run of revision ee7f4b1).

## Netlist

The file netlist/ladder.spice is generated. To change a size, edit the tables in netlist/gen_ladder.py and run `python3 netlist/gen_ladder.py` from the project root. The script solves the unit length from the kit's res_high_po model at typical and 27 C, fails if a segment or the bottom section misses its target by more than 0.5 % or if the head exceeds a third of a segment, and writes the netlist with the reason beside each device.

## Testbench

The deck bench/ladder_codes.sp feeds 4.6 uA into TOP from an ideal current source, loads VREF with 2 pF and drives T0 to T4 and PD from PWL sources through 1 kΩ with 1 ns edges. It steps the code from 0 to 31 at 10 us a code, which leaves at least 7 us of margin over the slowest settling to 0.1 mV, and raises PD for the last 20 us. It prints vref_code16, step_min_pct and step_max_pct (smallest and largest of the 31 steps as a percentage of the code-16 value), vref_pd, and idd_pd_na (the VDD current with PD high).

The deck includes only the ladder netlist, because the sign-off tool supplies the models. To run it by hand, write a header with `kit.header(corner)` from the wakeref package and include it in a copy of the deck. Note that the deck sets reltol to 1e-4, because the default leaves a numerical drift of 16 uV on each 2.6 mV step.

## Results

All figures are from the schematic with estimated wire loads, by `make codes CORNER=tt` (and ss, ff) on the revision that introduced the 2.85 um units and the 8 um clamp. The tt corner is 27 C and 1.8 V, ss is 0 C and 1.62 V with high resistance, and ff is 110 C and 1.98 V with low resistance.

| Figure | tt | ss | ff |
|---|---|---|---|
| VREF at code 16 (vref_code16) | 604.25 mV | 676.65 mV | 540.59 mV |
| Smallest step (step_min_pct) | 0.43285 % | 0.43283 % | 0.43288 % |
| Largest step (step_max_pct) | 0.43296 % | 0.43297 % | 0.43292 % |
| VREF with PD high and I_O still on (vref_pd) | 2.09 mV | 2.12 mV | 2.59 mV |
| VDD current with PD high (idd_pd_na) | 0.31 nA | 0.22 nA | 1.04 nA |

The settling of a code step, the tap resistance over codes and the VREF shift from switch leakage were measured by hand-run decks for the earlier 1 um string of twice the resistance, and they were not run again for this string. The wake-up of the whole macro, which contains the tap's settling, is held by the sign-off rows.

## Notes

- The testbench holds I_O at 4.6 uA at every corner, so VREF follows the resistor corner (676.7 mV at ss and 540.6 mV at ff). In the macro I_O scales as 1/R and VREF stays near 0.6 V. The ss figures are therefore pessimistic for the switches, whose top tap sits near 0.73 V instead of about 0.64 V.
- The clamp was 4 um wide while I_O was 2.3 uA. With both MO units into the string it let VREF rise to 4.3 to 5.2 mV, so it was doubled. In the macro MO is off in PD, and the clamp holds only the charge of the load.
- Of the VDD current with PD high, a part is the simulator's gmin across the reverse-biased switch junctions, and the ss figure is almost entirely gmin.
- The nfet and pfet junctions of the switches leak in opposite directions, so their net current into the taps is small.
