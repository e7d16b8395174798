# Corner crossings

The sign-off corners pair slow transistors with high resistors and capacitors, a 1.62 V supply and 0 C (ss), and fast transistors with low passives, 1.98 V and 110 C (ff). A die can land on other combinations within the specified ranges of 1.62 to 1.98 V and 0 to 110 C, so the short benches of the macro are run once, outside CI, at nine crossings of those corners and the kit's process skews, with tt as the reference. You run them, after `make size`, with

```
make crossings
```

The target calls `python3 -m wakeref.crossings`, prints its progress, and writes one Markdown table to standard output. It runs two ngspice processes at a time and takes about 4 minutes (233 s for the table below, on revision 6c20ab0). A bench that stops or gives no figure shows **failed** in its cells, the error is listed under the table, and the command exits with status 1.

## Results

Each figure comes from the project's bench at the crossing, on the schematic netlists with estimated wire loads.

| Column | Bench and measurement |
|---|---|
| TC | `python3 -m wakeref.bench tc`, code set at 27 C, box method over 0 to 110 C at the crossing's supply and passives |
| VREF at 0 / 55 / 110 C | the same sweep, trimmed VREF at those temperatures less VREF at 27 C, the shape of the TC curve |
| PSRR | `bench/psrr.sp` at 10 kHz and at 1 Hz (DC) |
| Loop gain, PM, GM | `bench/loop.sp`, return ratio at 10 Hz, phase margin and the worst gain margin by `wakeref.loopfit` |
| Wake-up, overshoot | `bench/wake.sp`, from PD falling to within 3 mV of final, and the peak of VREF above final, by `wakeref.settle` |
| Start-up 1 us ramp | `bench/ramp.sp`, from VDD reaching 1.62 V on a 1 us ramp to within 3 mV of final |
| Active, PD | `bench/iq.sp`, supply current with PD low and high |

Every bench but TC runs at code 16. The crossings sf and fs use the kit's process sections of those names, in which sf has fast nfets and slow pfets and fs has slow nfets and fast pfets. Each skew is run with the passives and the end of the ranges that its crossing names and at the other end of temperature and supply.

| Crossing | Transistors | R and C | Temp (C) | VDD (V) | TC (ppm/C) | VREF at 0 / 55 / 110 C from 27 C (mV) | PSRR 10 kHz (dB) | PSRR DC (dB) | Loop gain (dB) | PM (deg) | GM (dB) | Wake-up (us) | Wake overshoot (mV) | Start-up 1 us ramp (us) | Active (uA) | PD (nA) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | tt | nom | 27 | 1.80 | 18.8 | -0.93 / +0.31 / -0.82 | 47.1 | 63.7 | 63.7 | 85.2 | 11.6 | 2.02 | 0.00 | 1.77 | 30.97 | 0.43 |
| ss_cold_low | ss | high | 0 | 1.62 | 19.6 | -0.96 / +0.33 / -0.76 | 45.5 | 59.5 | 63.1 | 89.2 | 12.7 | 2.76 | 0.00 | 2.22 | 27.11 | 0.32 |
| ss_cold_high | ss | high | 0 | 1.98 | 19.1 | -0.94 / +0.33 / -0.77 | 46.5 | 63.3 | 63.9 | 89.1 | 12.1 | 2.60 | 0.00 | 1.99 | 29.04 | 0.56 |
| ff_hot_low | ff | low | 110 | 1.62 | 19.0 | -0.88 / +0.27 / -0.98 | 47.2 | 59.9 | 61.7 | 81.6 | 11.0 | 1.79 | 0.00 | 1.43 | 33.64 | 8.21 |
| ss_low_rc | ss | low | 110 | 1.62 | 18.9 | -0.94 / +0.31 / -0.83 | 47.7 | 60.2 | 63.0 | 80.8 | 10.4 | 1.87 | 0.00 | 1.50 | 34.79 | 1.56 |
| ff_high_rc | ff | high | 110 | 1.62 | 18.6 | -0.92 / +0.31 / -0.87 | 43.7 | 60.9 | 61.8 | 86.9 | 13.5 | 2.41 | 0.00 | 2.02 | 25.46 | 8.20 |
| sf_cold_low | sf | high | 0 | 1.62 | 21.5 | -1.04 / +0.38 / -0.64 | 44.9 | 55.2 | 62.5 | 89.5 | 13.1 | 2.91 | 0.00 | 2.30 | 26.26 | 0.33 |
| sf_hot_high | sf | high | 110 | 1.98 | 20.6 | -0.99 / +0.37 / -0.66 | 44.6 | 64.0 | 63.4 | 86.7 | 12.8 | 3.08 | 0.00 | 1.90 | 26.57 | 2.22 |
| fs_hot_high | fs | low | 110 | 1.98 | 20.6 | -0.89 / +0.27 / -1.09 | 47.8 | 59.9 | 58.3 | 81.0 | 10.8 | 1.70 | 0.00 | 1.26 | 35.87 | 21.81 |
| fs_cold_low | fs | low | 0 | 1.62 | 23.3 | -0.86 / +0.24 / -1.29 | 48.9 | 84.4 | 63.4 | 82.3 | 10.6 | 1.90 | 0.00 | 1.62 | 35.58 | 0.39 |

Every cell has a figure. The macro starts, settles and holds its loop at every crossing.

## Targets

Every crossing meets the design targets: TC at most 25 ppm/C (23.3 ppm/C worst, fs_cold_low), PSRR at 10 kHz at least 43 dB (43.7 dB, ff_high_rc) and at DC at least 55 dB (55.2 dB, sf_cold_low), gain margin at least 10 dB with phase margin at least 60 degrees (10.4 dB and 80.8 degrees, ss_low_rc), wake-up from PD and start-up on a 1 us ramp within 4 us with no overshoot (3.08 us and 2.30 us), power-down current at most 100 nA (21.8 nA, fs_hot_high) and active current at most 31.5 uA at typical (30.97 uA). No limit of the specification is missed at any crossing.

Note that the active current limit applies at typical only. With fs transistors the macro draws 35.9 uA, and with ss transistors and low resistors 34.8 uA, which would miss 35 uA if the limit applied there.

## Figures that stood apart

The first run with the skews, on the design before the changes of this record, found fs_hot_high far from the other crossings, and the design changes then found two more. The design notes give each cause in full.

| Crossing | Figure | Before | Now | Device and fix |
|---|---|---|---|---|
| fs_hot_high | Loop gain, PSRR at DC | 47.8 dB, 45.9 dB | 58.3 dB, 59.9 dB | Input pair at the edge of saturation, because the regular-Vt load held X at 0.62 V with slow nfets. The load and MN6 are lvt. |
| fs_hot_high | TC | 30.0 ppm/C, VREF up 1.0 mV at 110 C | 20.5 ppm/C | The same loss of loop gain. |
| fs_hot_high | Power-down current | 176.9 nA | 21.8 nA | lvt mirror units and amplifier tail at zero gate drive, which leak three times as much with fast pfets as at ff. The cascodes of MA, MB and MO cut their units in PD, and the two tails have switches. |
| fs_hot_high and fs_cold_low | TC | 37 to 41 ppm/C, VREF down 2 mV at 110 C | 20.5 and 23.2 ppm/C | Systematic offset of a 2 um second stage against a 4 um load, which moved with MN6's drain voltage. Both are 3 um long. |
| sf_cold_low | PSRR at DC | 53.3 dB | 55.2 dB | Amplifier tail with 0.21 V across it, because the slow lvt pair needs 0.67 V there. The tail is 4 um long, and its switch 40 um wide. |
| fs_cold_low | Start-up | stalled at zero current | 1.90 us | lvt comparator pair unable to drive the kick diode with its inputs at ground. The pair is regular-Vt. |

The start-up stall and the second-stage offset arose from intermediate versions of the changed design and never reached a landed revision.

The PSRR at DC of fs_cold_low (84.4 dB) is a cancellation of two supply paths of opposite sign, not a margin, and it moves by tens of dB with small changes of the circuit.

## Every end of the ranges

`python3 -m wakeref.crossings --ends` runs each crossing's transistors and passives at all four ends of the temperature and supply ranges, with every bench but TC (300 s on revision 6c20ab0, 28 points after repeats are dropped):

| Crossing | Transistors | R and C | Temp (C) | VDD (V) | PSRR 10 kHz (dB) | PSRR DC (dB) | Loop gain (dB) | PM (deg) | GM (dB) | Wake-up (us) | Wake overshoot (mV) | Start-up 1 us ramp (us) | Active (uA) | PD (nA) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_nom_rc_0c_1.62v | tt | nom | 0 | 1.62 | 47.1 | 68.5 | 63.2 | 86.1 | 11.8 | 2.31 | 0.00 | 1.96 | 30.19 | 0.31 |
| tt_nom_rc_0c_1.98v | tt | nom | 0 | 1.98 | 47.9 | 63.8 | 64.0 | 85.7 | 11.3 | 2.24 | 0.00 | 1.75 | 32.20 | 0.63 |
| tt_nom_rc_110c_1.62v | tt | nom | 110 | 1.62 | 45.6 | 61.0 | 62.6 | 84.1 | 11.9 | 2.12 | 0.00 | 1.75 | 29.32 | 2.71 |
| tt_nom_rc_110c_1.98v | tt | nom | 110 | 1.98 | 46.2 | 64.1 | 63.1 | 83.8 | 11.7 | 1.97 | 0.00 | 1.64 | 30.40 | 3.15 |
| ss_high_rc_0c_1.62v | ss | high | 0 | 1.62 | 45.5 | 59.5 | 63.1 | 89.2 | 12.7 | 2.76 | 0.00 | 2.22 | 27.11 | 0.32 |
| ss_high_rc_0c_1.98v | ss | high | 0 | 1.98 | 46.5 | 63.3 | 63.9 | 89.1 | 12.1 | 2.60 | 0.00 | 1.99 | 29.04 | 0.56 |
| ss_high_rc_110c_1.62v | ss | high | 110 | 1.62 | 44.2 | 61.3 | 63.0 | 86.6 | 13.0 | 2.47 | 0.00 | 2.06 | 26.35 | 1.56 |
| ss_high_rc_110c_1.98v | ss | high | 110 | 1.98 | 44.8 | 64.2 | 63.5 | 86.5 | 12.7 | 2.27 | 0.00 | 1.92 | 27.35 | 1.84 |
| ff_low_rc_0c_1.62v | ff | low | 0 | 1.62 | 48.7 | 84.6 | 63.2 | 82.8 | 10.7 | 1.84 | 0.00 | 1.65 | 34.62 | 0.33 |
| ff_low_rc_0c_1.98v | ff | low | 0 | 1.98 | 49.5 | 64.3 | 64.1 | 82.0 | 10.4 | 1.66 | 0.00 | 1.49 | 36.77 | 0.73 |
| ff_low_rc_110c_1.62v | ff | low | 110 | 1.62 | 47.2 | 59.9 | 61.7 | 81.6 | 11.0 | 1.79 | 0.00 | 1.43 | 33.64 | 8.21 |
| ff_low_rc_110c_1.98v | ff | low | 110 | 1.98 | 47.9 | 63.4 | 62.1 | 81.0 | 10.7 | 1.67 | 0.00 | 1.33 | 34.85 | 9.07 |
| ss_low_rc_0c_1.62v | ss | low | 0 | 1.62 | 48.7 | 58.6 | 63.0 | 82.5 | 10.5 | 2.03 | 0.00 | 1.61 | 35.89 | 0.32 |
| ss_low_rc_0c_1.98v | ss | low | 0 | 1.98 | 50.1 | 63.8 | 64.2 | 81.6 | 10.0 | 1.87 | 0.00 | 1.44 | 38.26 | 0.56 |
| ss_low_rc_110c_1.62v | ss | low | 110 | 1.62 | 47.7 | 60.2 | 63.0 | 80.8 | 10.4 | 1.87 | 0.00 | 1.50 | 34.79 | 1.56 |
| ss_low_rc_110c_1.98v | ss | low | 110 | 1.98 | 48.4 | 64.4 | 63.6 | 80.2 | 10.3 | 1.70 | 0.00 | 1.37 | 36.13 | 1.84 |
| ff_high_rc_0c_1.62v | ff | high | 0 | 1.62 | 45.1 | 70.5 | 63.1 | 89.1 | 13.2 | 2.64 | 0.00 | 2.35 | 26.10 | 0.33 |
| ff_high_rc_0c_1.98v | ff | high | 0 | 1.98 | 45.9 | 63.8 | 63.8 | 89.0 | 12.6 | 2.39 | 0.00 | 2.08 | 27.86 | 0.73 |
| ff_high_rc_110c_1.62v | ff | high | 110 | 1.62 | 43.7 | 60.9 | 61.8 | 86.9 | 13.5 | 2.41 | 0.00 | 2.02 | 25.46 | 8.20 |
| ff_high_rc_110c_1.98v | ff | high | 110 | 1.98 | 44.2 | 63.3 | 62.2 | 86.8 | 13.2 | 2.24 | 0.00 | 1.93 | 26.36 | 9.06 |
| sf_high_rc_0c_1.62v | sf | high | 0 | 1.62 | 44.9 | 55.2 | 62.5 | 89.5 | 13.1 | 2.91 | 0.00 | 2.30 | 26.26 | 0.33 |
| sf_high_rc_0c_1.98v | sf | high | 0 | 1.98 | 46.3 | 62.9 | 63.6 | 89.4 | 12.3 | 2.83 | 0.00 | 2.02 | 28.13 | 0.64 |
| sf_high_rc_110c_1.62v | sf | high | 110 | 1.62 | 44.0 | 60.4 | 62.9 | 86.8 | 13.1 | 3.18 | 0.00 | 2.01 | 25.56 | 1.86 |
| sf_high_rc_110c_1.98v | sf | high | 110 | 1.98 | 44.6 | 64.0 | 63.4 | 86.7 | 12.8 | 3.08 | 0.00 | 1.90 | 26.57 | 2.22 |
| fs_low_rc_0c_1.62v | fs | low | 0 | 1.62 | 48.9 | 84.4 | 63.4 | 82.3 | 10.6 | 1.90 | 0.00 | 1.62 | 35.58 | 0.39 |
| fs_low_rc_0c_1.98v | fs | low | 0 | 1.98 | 49.6 | 64.5 | 64.2 | 81.5 | 10.3 | 1.63 | 0.00 | 1.45 | 37.83 | 0.72 |
| fs_low_rc_110c_1.62v | fs | low | 110 | 1.62 | 47.0 | 56.6 | 57.9 | 81.6 | 11.0 | 1.86 | 0.00 | 1.43 | 34.64 | 20.32 |
| fs_low_rc_110c_1.98v | fs | low | 110 | 1.98 | 47.8 | 59.9 | 58.3 | 81.0 | 10.8 | 1.70 | 0.00 | 1.26 | 35.87 | 21.81 |

The gain margin is lowest at 0 C and 1.98 V with low resistors, where the bias and with it the crossover are highest: 10.0 dB with ss transistors (9.96 dB unrounded). The other lowest figures are 43.7 dB of PSRR at 10 kHz at ff transistors with high passives, 110 C and 1.62 V, 55.2 dB at DC at sf_cold_low, 80.2 degrees of phase margin, a wake-up of 3.18 us at sf transistors, 110 C and 1.62 V, and 2.35 us on the 1 us ramp. With mismatch two of these points fall under their targets, which `signoff/pending` records: the gain margin at 0 C, 1.98 V with low resistors (9.6 dB worst of 30 samples) and the PSRR at 10 kHz at ff with high passives, 110 C, 1.62 V (42.95 dB).

## One bench at a crossing

The passive corner is set by the `RES` and `CAP` environment variables (`nom`, `low` or `high`), next to `CORNER`, `TEMP` and `VDD`, for every bench run through `python3 -m wakeref.bench`. For example, `CORNER=ss RES=low CAP=low TEMP=110 python3 -m wakeref.bench deck bench/psrr.sp` runs the supply rejection bench of ss_low_rc at 1.62 V and 110 C. Nominal resistors cannot be combined with low or high capacitors, because the kit has no section that does so. `CORNER` also takes the kit's process skews `sf` and `fs`. Their passives are nominal unless `RES` and `CAP` set them, and without `TEMP` and `VDD` they run at 27 C and 1.8 V. Note that in the kit's models `sf` gives fast nfets and slow pfets and `fs` the reverse, although the comments of the model library say otherwise. The crossings keep the kit's names. `make sim` and `make wake` go through the sign-off tool, which takes its corners from its configuration and does not read `RES` or `CAP`.

## Power-down leakage

The power-down current is highest at fs_hot_high, fast pfets at 110 C and 1.98 V, where it is 21.8 nA. The design notes list its paths by device from `bench/pd_paths.sp`, which you run at that crossing with

```
CORNER=fs RES=low CAP=low TEMP=110 VDD=1.98 python3 -m wakeref.bench deck bench/pd_paths.sp
```

The deck is a copy of the iq bench with the blocks wired as at the top and a 0 V source in the VDD pin of each block. It averages the block currents from 70 to 80 us as the iq bench does, and prints the drain current of each pfet on VDD at 80 us.
