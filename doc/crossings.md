# Corner crossings

The sign-off corners pair slow transistors with high resistors and capacitors, a 1.62 V supply and 0 C (ss), and fast transistors with low passives, 1.98 V and 110 C (ff). A die can land on other combinations within the specified ranges of 1.62 to 1.98 V and 0 to 110 C, so the short benches of the macro are run once, outside CI, at nine crossings of those corners and the kit's process skews, with tt as the reference. You run them, after `make size`, with

```
make crossings
```

The target calls `python3 -m wakeref.crossings`, prints its progress, and writes one Markdown table to standard output. It runs two ngspice processes at a time and takes about 4 minutes (244 s for the table below). A bench that stops or gives no figure shows **failed** in its cells, the error is listed under the table, and the command exits with status 1.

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
| tt | tt | nom | 27 | 1.80 | 18.9 | -0.93 / +0.32 / -0.81 | 47.1 | 63.7 | 63.7 | 84.8 | 11.6 | 2.01 | 0.00 | 1.77 | 30.97 | 0.42 |
| ss_cold_low | ss | high | 0 | 1.62 | 19.6 | -0.96 / +0.33 / -0.75 | 45.5 | 59.5 | 63.1 | 88.7 | 12.7 | 2.76 | 0.00 | 2.22 | 27.11 | 0.30 |
| ss_cold_high | ss | high | 0 | 1.98 | 19.1 | -0.94 / +0.33 / -0.76 | 46.5 | 63.3 | 63.9 | 88.6 | 12.1 | 2.60 | 0.00 | 1.99 | 29.04 | 0.56 |
| ff_hot_low | ff | low | 110 | 1.62 | 18.9 | -0.88 / +0.27 / -0.98 | 47.2 | 59.9 | 61.7 | 81.3 | 10.9 | 1.78 | 0.00 | 1.43 | 33.64 | 8.22 |
| ss_low_rc | ss | low | 110 | 1.62 | 18.9 | -0.94 / +0.31 / -0.83 | 47.7 | 60.2 | 63.0 | 80.5 | 10.4 | 1.87 | 0.00 | 1.50 | 34.79 | 1.56 |
| ff_high_rc | ff | high | 110 | 1.62 | 18.6 | -0.92 / +0.31 / -0.86 | 43.7 | 60.9 | 61.8 | 86.6 | 13.5 | 2.41 | 0.00 | 2.02 | 25.46 | 8.20 |
| sf_cold_low | sf | high | 0 | 1.62 | 21.6 | -1.04 / +0.38 / -0.63 | 44.9 | 55.2 | 62.5 | 89.1 | 13.1 | 2.90 | 0.00 | 2.29 | 26.26 | 0.31 |
| sf_hot_high | sf | high | 110 | 1.98 | 20.6 | -0.99 / +0.37 / -0.65 | 44.6 | 64.0 | 63.4 | 86.4 | 12.8 | 3.08 | 0.00 | 1.90 | 26.57 | 2.23 |
| fs_hot_high | fs | low | 110 | 1.98 | 20.5 | -0.89 / +0.27 / -1.09 | 47.8 | 59.9 | 58.3 | 80.7 | 10.7 | 1.70 | 0.00 | 1.26 | 35.87 | 21.81 |
| fs_cold_low | fs | low | 0 | 1.62 | 23.2 | -0.86 / +0.24 / -1.29 | 48.9 | 84.4 | 63.4 | 81.9 | 10.6 | 1.90 | 0.00 | 1.61 | 35.58 | 0.39 |

Every cell has a figure. The macro starts, settles and holds its loop at every crossing.

## Targets

Every crossing meets the design targets: TC at most 25 ppm/C (23.2 ppm/C worst, fs_cold_low), PSRR at 10 kHz at least 43 dB (43.7 dB, ff_high_rc) and at DC at least 55 dB (55.2 dB, sf_cold_low), gain margin at least 10 dB with phase margin at least 60 degrees (10.4 dB and 80.5 degrees, ss_low_rc), wake-up from PD and start-up on a 1 us ramp within 4 us with no overshoot (3.08 us and 2.29 us), power-down current at most 100 nA (21.8 nA, fs_hot_high) and active current at most 31.5 uA at typical (30.97 uA). No limit of the specification is missed at any crossing.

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

## One bench at a crossing

The passive corner is set by the `RES` and `CAP` environment variables (`nom`, `low` or `high`), next to `CORNER`, `TEMP` and `VDD`, for every bench run through `python3 -m wakeref.bench`. For example, `CORNER=ss RES=low CAP=low TEMP=110 python3 -m wakeref.bench deck bench/psrr.sp` runs the supply rejection bench of ss_low_rc at 1.62 V and 110 C. Nominal resistors cannot be combined with low or high capacitors, because the kit has no section that does so. `CORNER` also takes the kit's process skews `sf` and `fs`. Their passives are nominal unless `RES` and `CAP` set them, and without `TEMP` and `VDD` they run at 27 C and 1.8 V. Note that in the kit's models `sf` gives fast nfets and slow pfets and `fs` the reverse, although the comments of the model library say otherwise. The crossings keep the kit's names. `make sim` and `make wake` go through the sign-off tool, which takes its corners from its configuration and does not read `RES` or `CAP`.

## Power-down leakage

The power-down current is highest at fs_hot_high, fast pfets at 110 C and 1.98 V, where it is 21.8 nA. The design notes list its paths by device from `bench/pd_paths.sp`, which you run at that crossing with

```
CORNER=fs RES=low CAP=low TEMP=110 VDD=1.98 python3 -m wakeref.bench deck bench/pd_paths.sp
```

The deck is a copy of the iq bench with the blocks wired as at the top and a 0 V source in the VDD pin of each block. It averages the block currents from 70 to 80 us as the iq bench does, and prints the drain current of each pfet on VDD at 80 us.
