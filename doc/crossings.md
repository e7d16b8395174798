# Corner crossings

The sign-off corners pair slow transistors with high resistors and capacitors, a 1.62 V supply and 0 C (ss), and fast transistors with low passives, 1.98 V and 110 C (ff). A die can land on other combinations within the specified ranges of 1.62 to 1.98 V and 0 to 110 C, so the short benches of the macro are run once, outside CI, at nine crossings of those corners and the kit's process skews, with tt as the reference, then over the 30 mismatch samples of the sign-off at each crossing. You run them, after `make size`, with

```
make crossings
```

The target calls `python3 -m wakeref.crossings` and then `python3 -m wakeref.crossings --mismatch`, which print their progress and write one Markdown table each to standard output. They run two ngspice processes at a time by default, and `--workers N` sets another number. A bench that stops or gives no figure shows **failed** in its cells, the error is listed under the table, and the command exits with status 1. Each row ends with the design targets that the crossing misses, or "met".

## Results

Each figure comes from the project's bench at the crossing, on the schematic netlists, on revision ee7f4b1 (`python3 -m wakeref.crossings --workers 4`, 68 s on 8 cores). The schematics carry no wire loads now that every block is drawn, so the crossings leave out the extracted wiring, which the sign-off runs hold. At tt the sign-off run of the same revision, with every block extracted, reads 1.2 dB less gain margin (12.1 against 13.3 dB) and 2.4 dB less PSRR at 10 kHz (55.7 against 58.1 dB), and at ss (ss_cold_low here) 0.7 dB and 2.1 dB less (12.4 and 53.7 dB).

| Column | Bench and measurement |
|---|---|
| TC | `python3 -m wakeref.bench tc`, code set at 27 C, box method over 0 to 110 C at the crossing's supply and passives |
| VREF at 0 / 55 / 110 C | the same sweep, trimmed VREF at those temperatures less VREF at 27 C, the shape of the TC curve |
| PSRR | `bench/psrr.sp` at 10 kHz and at 1 Hz (DC) |
| Loop gain, PM, GM | `bench/loop.sp`, return ratio at 10 Hz, phase margin and the worst gain margin by `wakeref.loopfit` |
| Wake-up, overshoot | `bench/wake.sp`, from PD falling to within 3 mV of final, and the peak of VREF above final, by `wakeref.settle` |
| Start-up 1 us ramp, overshoot | `bench/ramp.sp`, from VDD reaching 1.62 V on a 1 us ramp to within 3 mV of final, and the peak above final |
| Supply step | `bench/supply_step.sp`, the largest excursion of VREF on a step of 0.18 V in 1 us towards the middle of the range and back |
| Active, PD | `bench/iq.sp`, supply current with PD low and high |
| Design targets | TC 25 ppm/C, PSRR 43 dB at 10 kHz and 55 dB at DC, gain margin 10 dB, phase margin 60 degrees, wake-up and start-up 4 us, overshoot 3 mV, supply step 8 mV, power-down current 100 nA |

Every bench but TC runs at code 16. The crossings sf and fs use the kit's process sections of those names, in which sf has fast nfets and slow pfets and fs has slow nfets and fast pfets. Each skew is run with the passives and the end of the ranges that its crossing names and at the other end of temperature and supply.

| Crossing | Transistors | R and C | Temp (C) | VDD (V) | TC (ppm/C) | VREF at 0 / 55 / 110 C from 27 C (mV) | PSRR 10 kHz (dB) | PSRR DC (dB) | Loop gain (dB) | PM (deg) | GM (dB) | Wake-up (us) | Wake overshoot (mV) | Start-up 1 us ramp (us) | Ramp overshoot (mV) | Supply step (mV) | Active (uA) | PD (nA) | Design targets |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | tt | nom | 27 | 1.80 | 18.9 | -0.93 / +0.32 / -0.78 | 58.1 | 63.5 | 63.4 | 93.0 | 13.3 | 1.74 | 0.00 | 1.73 | 0.00 | 2.76 | 30.57 | 2.12 | met |
| ss_cold_low | ss | high | 0 | 1.62 | 19.8 | -0.96 / +0.35 / -0.71 | 55.8 | 60.1 | 62.8 | 98.1 | 13.1 | 2.53 | 0.00 | 2.42 | 0.00 | 3.24 | 26.60 | 1.83 | met |
| ss_cold_high | ss | high | 0 | 1.98 | 19.4 | -0.94 / +0.34 / -0.70 | 57.3 | 63.0 | 63.4 | 98.8 | 12.0 | 1.67 | 0.00 | 1.94 | 0.00 | 3.21 | 28.40 | 2.07 | met |
| ff_hot_low | ff | low | 110 | 1.62 | 18.9 | -0.88 / +0.27 / -0.97 | 56.0 | 58.1 | 61.7 | 87.5 | 13.9 | 1.62 | 0.00 | 1.30 | 0.00 | 2.66 | 33.59 | 2.86 | met |
| ss_low_rc | ss | low | 110 | 1.62 | 19.2 | -0.94 / +0.32 / -0.78 | 56.0 | 58.2 | 62.9 | 87.5 | 13.9 | 1.78 | 0.00 | 1.56 | 0.00 | 2.67 | 34.58 | 3.14 | met |
| ff_high_rc | ff | high | 110 | 1.62 | 18.5 | -0.92 / +0.30 / -0.86 | 55.4 | 59.8 | 61.7 | 92.9 | 15.2 | 2.15 | 0.00 | 1.66 | 0.00 | 3.36 | 25.43 | 2.88 | met |
| sf_cold_low | sf | high | 0 | 1.62 | 21.5 | -1.03 / +0.39 / -0.61 | 53.8 | 56.3 | 62.5 | 98.5 | 13.0 | 2.52 | 0.00 | 2.41 | 0.00 | 3.38 | 26.08 | 1.84 | met |
| sf_hot_high | sf | high | 110 | 1.98 | 20.7 | -0.99 / +0.38 / -0.62 | 55.7 | 59.8 | 63.2 | 93.5 | 14.0 | 1.47 | 0.00 | 1.58 | 0.00 | 3.45 | 26.63 | 4.14 | met |
| fs_hot_high | fs | low | 110 | 1.98 | 19.2 | -0.89 / +0.28 / -0.98 | 56.9 | 59.6 | 58.5 | 85.9 | 13.6 | 1.34 | 0.00 | 1.20 | 0.00 | 2.87 | 35.41 | 2.79 | met |
| fs_cold_low | fs | low | 0 | 1.62 | 22.2 | -0.86 / +0.24 / -1.22 | 61.1 | 74.5 | 63.4 | 91.1 | 13.2 | 1.63 | 0.00 | 1.55 | 0.00 | 2.42 | 34.71 | 1.84 | met |

Every cell has a figure, and every crossing meets every design target. The least margins are TC of 22.2 ppm/C at fs_cold_low, PSRR of 53.8 dB at 10 kHz and 56.3 dB at DC at sf_cold_low, gain margin of 12.0 dB at ss_cold_high, phase margin of 85.9 degrees at fs_hot_high, a wake-up of 2.53 us and a 1 us start-up of 2.42 us at ss_cold_low, no overshoot, a supply step of 3.45 mV and 4.14 nA in power-down at sf_hot_high. The active current at tt is 30.57 uA against 31.5 uA. No limit of the specification is missed at any crossing.

Note that the active current limit applies at typical only. With fs transistors the macro draws 35.4 uA, and with ss transistors and low resistors 34.6 uA, which would miss 35 uA if the limit applied there.

## Mismatch

`python3 -m wakeref.crossings --mismatch` runs the loop and supply rejection benches in each of the 30 mismatch samples of the sign-off (seeds 1 to 30) at each crossing, and gives the least figure with its sample, the number of samples under the design target, and for PSRR at 10 kHz and phase margin also under the specification's limit (revision 77729e5, `--workers 6`, 125 s on 8 cores). The targets are 43 dB at 10 kHz, 50 dB at DC, 10 dB of gain margin and 60 degrees of phase margin.

| Crossing | PSRR 10 kHz (dB), worst (sample) | Under 43 | Under 40 | PSRR DC (dB), worst (sample) | Under 50 | GM (dB), worst (sample) | Under 10 | PM (deg), worst (sample) | Under 60 | Under 50 | Design targets |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 56.07 (27) | 0 | 0 | 57.42 (27) | 0 | 12.51 (18) | 0 | 91.59 (9) | 0 | 0 | met |
| ss_cold_low | 52.55 (27) | 0 | 0 | 53.39 (27) | 0 | 11.98 (15) | 0 | 95.89 (9) | 0 | 0 | met |
| ss_cold_high | 55.31 (27) | 0 | 0 | 56.67 (27) | 0 | 10.99 (18) | 0 | 96.92 (9) | 0 | 0 | met |
| ff_hot_low | 54.62 (11) | 0 | 0 | 55.74 (8) | 0 | 13.47 (18) | 0 | 86.68 (9) | 0 | 0 | met |
| ss_low_rc | 52.08 (21) | 0 | 0 | 52.84 (21) | 0 | 13.35 (18) | 0 | 86.54 (9) | 0 | 0 | met |
| ff_high_rc | 51.24 (16) | 0 | 0 | 52.30 (16) | 0 | 14.52 (18) | 0 | 91.57 (9) | 0 | 0 | met |
| sf_cold_low | 50.30 (27) | 0 | 0 | 50.85 (27) | 0 | 11.85 (15) | 0 | 96.23 (9) | 0 | 0 | met |
| sf_hot_high | 53.89 (11) | 0 | 0 | 56.55 (11) | 0 | 13.41 (18) | 0 | 92.21 (9) | 0 | 0 | met |
| fs_hot_high | 55.32 (27) | 0 | 0 | 56.32 (27) | 0 | 13.29 (18) | 0 | 85.12 (9) | 0 | 0 | met |
| fs_cold_low | 57.20 (5) | 0 | 0 | 59.42 (5) | 0 | 12.62 (18) | 0 | 89.68 (9) | 0 | 0 | met |

Every sample at every crossing meets the specification's 40 dB at 10 kHz and 50 degrees of phase margin, and every design target (revision ee7f4b1, `python3 -m wakeref.crossings --mismatch --workers 4`, 227 s). The least figures are 50.3 dB at 10 kHz and 50.9 dB at DC at sf_cold_low (sample 27), and a gain margin of 11.0 dB at ss_cold_high (sample 18). Note that the seeds draw their values in the order of the netlist's instances, so a change that adds or removes an instance moves every later draw, and a sample number names a different die after such a change.

## Figures that stood apart

The first run with the skews found fs_hot_high far from the other crossings, the changes for the margins found two more, and the mismatch pass of the changes for the mirror's headroom three more. The design notes give each cause in full, and the column Before gives the figure before the change that mended it.

| Crossing | Figure | Before | Now | Device and fix |
|---|---|---|---|---|
| fs_hot_high | Loop gain, PSRR at DC | 47.8 dB, 45.9 dB | 58.3 dB, 59.9 dB | Input pair at the edge of saturation, because the regular-Vt load held X at 0.62 V with slow nfets. The load and MN6 are lvt. |
| fs_hot_high | TC | 30.0 ppm/C, VREF up 1.0 mV at 110 C | 20.5 ppm/C | The same loss of loop gain. |
| fs_hot_high | Power-down current | 176.9 nA | 21.8 nA | lvt mirror units and amplifier tail at zero gate drive, which leak three times as much with fast pfets as at ff. The cascodes of MA, MB and MO cut their units in PD, and the two tails have switches. |
| fs_hot_high and fs_cold_low | TC | 37 to 41 ppm/C, VREF down 2 mV at 110 C | 20.5 and 23.2 ppm/C | Systematic offset of a 2 um second stage against a 4 um load, which moved with MN6's drain voltage. Both are 3 um long. |
| sf_cold_low | PSRR at DC | 53.3 dB | 55.2 dB | Amplifier tail with 0.21 V across it, because the slow lvt pair needs 0.67 V there. The tail is 4 um long, and its switch 40 um wide. |
| fs_cold_low | Start-up | stalled at zero current | 1.90 us | lvt comparator pair unable to drive the kick diode with its inputs at ground. The pair is regular-Vt. |
| sf, low passives, 0 C, 1.62 V (a point outside the crossings) | PSRR at 10 kHz, worst of 30 samples | 34.7 dB | 49.7 dB | Mirror units 40 mV above VDSAT behind regular-Vt cascodes with their gate on ground. The cascodes are lvt with their gate from a replica. |
| every crossing | Supply step of 0.18 V in 1 us | 9 to 18 mV | 2.3 to 3.4 mV | G lagged VDD. A capacitor from VDD to D1, equal to Cc, lets the Miller integrator raise G with the supply. |
| sf_cold_low and ff_hot_low | PSRR at DC, worst of 30 samples | 49.7 and 47.9 dB | 52.2 and 52.5 dB | The amplifier's offset following the supply, and the units' VSD moving with the cascodes' drain-induced barrier lowering. Wider switches and a larger pair and load. |

The start-up stall and the second-stage offset arose from intermediate versions of the changed design and never reached a landed revision.

The PSRR at DC of fs_cold_low (74.6 dB) is a cancellation of two supply paths of opposite sign, not a margin, and it moves by tens of dB with small changes of the circuit.

## Every end of the ranges

`python3 -m wakeref.crossings --ends` runs each crossing's transistors and passives at all four ends of the temperature and supply ranges, with every bench but TC (112 s on revision ee7f4b1, `--workers 4`, 28 points after repeats are dropped):

| Crossing | Transistors | R and C | Temp (C) | VDD (V) | PSRR 10 kHz (dB) | PSRR DC (dB) | Loop gain (dB) | PM (deg) | GM (dB) | Wake-up (us) | Wake overshoot (mV) | Start-up 1 us ramp (us) | Ramp overshoot (mV) | Supply step (mV) | Active (uA) | PD (nA) | Design targets |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_nom_rc_0c_1.62v | tt | nom | 0 | 1.62 | 58.3 | 65.3 | 63.0 | 94.9 | 13.2 | 2.09 | 0.00 | 1.95 | 0.00 | 2.91 | 29.70 | 1.84 | met |
| tt_nom_rc_0c_1.98v | tt | nom | 0 | 1.98 | 58.5 | 63.7 | 63.6 | 94.8 | 12.3 | 1.29 | 0.00 | 1.59 | 0.00 | 2.87 | 31.62 | 2.06 | met |
| tt_nom_rc_110c_1.62v | tt | nom | 110 | 1.62 | 56.1 | 59.6 | 62.5 | 90.5 | 14.5 | 1.88 | 0.00 | 1.61 | 0.00 | 3.04 | 29.22 | 2.64 | met |
| tt_nom_rc_110c_1.98v | tt | nom | 110 | 1.98 | 57.8 | 63.4 | 62.9 | 89.8 | 13.8 | 1.49 | 0.00 | 1.50 | 0.00 | 3.06 | 30.23 | 2.90 | met |
| ss_high_rc_0c_1.62v | ss | high | 0 | 1.62 | 55.8 | 60.1 | 62.8 | 98.1 | 13.1 | 2.53 | 0.00 | 2.42 | 0.00 | 3.24 | 26.60 | 1.83 | met |
| ss_high_rc_0c_1.98v | ss | high | 0 | 1.98 | 57.3 | 63.0 | 63.4 | 98.8 | 12.0 | 1.67 | 0.00 | 1.94 | 0.00 | 3.21 | 28.40 | 2.07 | met |
| ss_high_rc_110c_1.62v | ss | high | 110 | 1.62 | 55.4 | 60.0 | 62.8 | 93.1 | 15.2 | 2.20 | 0.00 | 2.03 | 0.00 | 3.37 | 26.18 | 3.40 | met |
| ss_high_rc_110c_1.98v | ss | high | 110 | 1.98 | 56.8 | 63.4 | 63.2 | 93.1 | 14.1 | 1.48 | 0.00 | 1.54 | 0.00 | 3.37 | 27.10 | 3.68 | met |
| ff_low_rc_0c_1.62v | ff | low | 0 | 1.62 | 60.9 | 77.0 | 63.2 | 91.5 | 13.2 | 1.69 | 0.00 | 1.58 | 0.00 | 2.50 | 34.11 | 1.87 | met |
| ff_low_rc_0c_1.98v | ff | low | 0 | 1.98 | 59.8 | 64.4 | 63.7 | 90.3 | 12.2 | 1.13 | 0.00 | 1.40 | 0.00 | 2.47 | 36.24 | 2.14 | met |
| ff_low_rc_110c_1.62v | ff | low | 110 | 1.62 | 56.0 | 58.1 | 61.7 | 87.5 | 13.9 | 1.62 | 0.00 | 1.30 | 0.00 | 2.66 | 33.59 | 2.86 | met |
| ff_low_rc_110c_1.98v | ff | low | 110 | 1.98 | 58.7 | 62.9 | 62.1 | 86.1 | 13.5 | 1.40 | 0.00 | 1.26 | 0.00 | 2.70 | 34.74 | 3.19 | met |
| ss_low_rc_0c_1.62v | ss | low | 0 | 1.62 | 57.1 | 59.9 | 63.0 | 91.6 | 13.0 | 2.03 | 0.00 | 1.87 | 0.00 | 2.57 | 35.19 | 1.67 | met |
| ss_low_rc_0c_1.98v | ss | low | 0 | 1.98 | 59.3 | 63.6 | 63.8 | 90.9 | 12.0 | 1.41 | 0.00 | 1.53 | 0.00 | 2.57 | 37.47 | 1.95 | met |
| ss_low_rc_110c_1.62v | ss | low | 110 | 1.62 | 56.0 | 58.2 | 62.9 | 87.5 | 13.9 | 1.78 | 0.00 | 1.56 | 0.00 | 2.67 | 34.58 | 3.14 | met |
| ss_low_rc_110c_1.98v | ss | low | 110 | 1.98 | 59.0 | 63.8 | 63.4 | 86.2 | 13.1 | 1.39 | 0.00 | 1.37 | 0.00 | 2.70 | 35.83 | 3.42 | met |
| ff_high_rc_0c_1.62v | ff | high | 0 | 1.62 | 57.8 | 67.4 | 62.9 | 97.6 | 13.4 | 2.20 | 0.00 | 2.08 | 0.00 | 3.17 | 25.76 | 2.09 | met |
| ff_high_rc_0c_1.98v | ff | high | 0 | 1.98 | 57.7 | 63.8 | 63.3 | 97.8 | 12.2 | 1.45 | 0.00 | 1.71 | 0.00 | 3.09 | 27.45 | 2.49 | met |
| ff_high_rc_110c_1.62v | ff | high | 110 | 1.62 | 55.4 | 59.8 | 61.7 | 92.9 | 15.2 | 2.15 | 0.00 | 1.66 | 0.00 | 3.36 | 25.43 | 2.88 | met |
| ff_high_rc_110c_1.98v | ff | high | 110 | 1.98 | 56.7 | 62.6 | 62.0 | 92.7 | 14.5 | 1.90 | 0.00 | 1.60 | 0.00 | 3.35 | 26.28 | 3.25 | met |
| sf_high_rc_0c_1.62v | sf | high | 0 | 1.62 | 53.8 | 56.3 | 62.5 | 98.5 | 13.0 | 2.52 | 0.00 | 2.41 | 0.00 | 3.38 | 26.08 | 1.84 | met |
| sf_high_rc_0c_1.98v | sf | high | 0 | 1.98 | 57.1 | 62.8 | 63.1 | 99.3 | 11.9 | 1.82 | 0.00 | 1.98 | 0.00 | 3.33 | 27.86 | 2.00 | met |
| sf_high_rc_110c_1.62v | sf | high | 110 | 1.62 | 55.3 | 60.1 | 62.7 | 93.5 | 15.3 | 2.30 | 0.00 | 2.07 | 0.00 | 3.49 | 25.69 | 3.87 | met |
| sf_high_rc_110c_1.98v | sf | high | 110 | 1.98 | 55.7 | 59.8 | 63.2 | 93.5 | 14.0 | 1.47 | 0.00 | 1.58 | 0.00 | 3.45 | 26.63 | 4.14 | met |
| fs_low_rc_0c_1.62v | fs | low | 0 | 1.62 | 61.1 | 74.5 | 63.4 | 91.1 | 13.2 | 1.63 | 0.00 | 1.55 | 0.00 | 2.42 | 34.71 | 1.84 | met |
| fs_low_rc_0c_1.98v | fs | low | 0 | 1.98 | 60.0 | 64.5 | 63.8 | 89.6 | 12.3 | 1.02 | 21.97 | 1.35 | 0.00 | 2.39 | 36.88 | 2.19 | missed: wake overshoot 21.97 over 3 |
| fs_low_rc_110c_1.62v | fs | low | 110 | 1.62 | 53.3 | 54.4 | 58.1 | 87.4 | 14.0 | 1.56 | 0.00 | 1.28 | 0.00 | 2.84 | 34.26 | 2.44 | missed: PSRR DC 54.44 under 55 |
| fs_low_rc_110c_1.98v | fs | low | 110 | 1.98 | 56.9 | 59.6 | 58.5 | 85.9 | 13.6 | 1.34 | 0.00 | 1.20 | 0.00 | 2.87 | 35.41 | 2.79 | met |

The gain margin is lowest at 0 C and 1.98 V, where the bias and with it the crossover are highest: 11.9 dB with sf transistors and high passives, 12.0 dB with ss transistors. Two points miss a design target. PSRR at DC is 54.4 dB at fs transistors, low passives, 110 C and 1.62 V, against 55 dB, as before the blocks were drawn. There the supply step lands on the cascodes' VSD, and MO's cascode, which drains into TOP, moves its unit more than MA's (design review, finding 32). At fs transistors, low passives, 0 C and 1.98 V, the schematic's wake-up overshoots by 22.0 mV for about 40 ns, 0.4 us after PD falls, and then settles in 1.02 us. At 1.98 V and 0 C the whole drawn macro rises well above its final value for a short time after PD falls, at every process, which fails the 3 mV overshoot target. The specification's wake-up row still holds. With every block extracted under the schematic top, without the top cell's wiring, the same point has no overshoot and settles in 1.49 us (`signoff sim` of the wake bench with a corner of fs transistors, low passives, 0 C and 1.98 V added to a copy of the configuration). The other lowest figures are 53.3 dB of PSRR at 10 kHz at fs transistors, low passives, 110 C and 1.62 V, 85.9 degrees of phase margin, a wake-up of 2.53 us and 2.42 us on the 1 us ramp, and a supply step of 3.49 mV.

## One bench at a crossing

The passive corner is set by the `RES` and `CAP` environment variables (`nom`, `low` or `high`), next to `CORNER`, `TEMP` and `VDD`, for every bench run through `python3 -m wakeref.bench`. For example, `CORNER=ss RES=low CAP=low TEMP=110 python3 -m wakeref.bench deck bench/psrr.sp` runs the supply rejection bench of ss_low_rc at 1.62 V and 110 C. Nominal resistors cannot be combined with low or high capacitors, because the kit has no section that does so. `CORNER` also takes the kit's process skews `sf` and `fs`. Their passives are nominal unless `RES` and `CAP` set them, and without `TEMP` and `VDD` they run at 27 C and 1.8 V. Note that in the kit's models `sf` gives fast nfets and slow pfets and `fs` the reverse, although the comments of the model library say otherwise. The crossings keep the kit's names. `make sim` and `make wake` go through the sign-off tool, which takes its corners from its configuration and does not read `RES` or `CAP`.

## Power-down leakage

Among the crossings the power-down current is highest at sf_hot_high (3.88 nA), and at fs_hot_high, fast pfets at 110 C and 1.98 V, it is 2.85 nA, against 21.8 nA before the units got their own switches. The design notes list its paths by device from `bench/pd_paths.sp`, which you run at that crossing with

```
CORNER=fs RES=low CAP=low TEMP=110 VDD=1.98 python3 -m wakeref.bench deck bench/pd_paths.sp
```

The deck is a copy of the iq bench with the blocks wired as at the top and a 0 V source in the VDD pin of each block. It averages the block currents from 70 to 80 us as the iq bench does, and prints the drain current of each pfet on VDD at 80 us.
