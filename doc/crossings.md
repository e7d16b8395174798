# Corner crossings

The sign-off corners pair slow transistors with high resistors and capacitors, a 1.62 V supply and 0 C (ss), and fast transistors with low passives, 1.98 V and 110 C (ff). A die can land on other combinations within the specified ranges of 1.62 to 1.98 V and 0 to 110 C, so the short benches of the macro are run once, outside CI, at five crossings of those corners, with tt as the reference. You run them, after `make size`, with

```
make crossings
```

The target calls `python3 -m wakeref.crossings`, prints its progress, and writes one Markdown table to standard output. It runs two ngspice processes at a time and takes about 1.5 minutes (92 s for the table below). A bench that stops or gives no figure shows **failed** in its cells, the error is listed under the table, and the command exits with status 1.

## Results

Each figure comes from the project's bench at the crossing, on the schematic netlists with estimated wire loads.

| Column | Bench and measurement |
|---|---|
| TC | `python3 -m wakeref.bench tc`, code set at 27 C, box method over 0 to 110 C at the crossing's supply and passives |
| PSRR | `bench/psrr.sp` at 10 kHz and at 1 Hz (DC) |
| Loop gain, PM, GM | `bench/loop.sp`, return ratio at 10 Hz, phase margin and gain margin by `wakeref.loopfit` |
| Wake-up | `bench/wake.sp`, from PD falling to within 3 mV of final, by `wakeref.settle` |
| Active, PD | `bench/iq.sp`, supply current with PD low and high |

Every bench but TC runs at code 16.

| Crossing | Transistors | R and C | Temp (C) | VDD (V) | TC (ppm/C) | PSRR 10 kHz (dB) | PSRR DC (dB) | Loop gain (dB) | PM (deg) | GM (dB) | Wake-up (us) | Active (uA) | PD (nA) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | tt | nom | 27 | 1.80 | 20.0 | 47.6 | 72.3 | 67.6 | 80.0 | 8.1 | 5.80 | 30.52 | 0.46 |
| ss_cold_low | ss | high | 0 | 1.62 | 20.7 | 45.6 | 62.8 | 66.9 | 85.0 | 9.6 | 6.69 | 26.11 | 0.29 |
| ss_cold_high | ss | high | 0 | 1.98 | 21.4 | 46.4 | 68.1 | 67.8 | 84.3 | 8.7 | 5.81 | 27.34 | 0.49 |
| ff_hot_low | ff | low | 110 | 1.62 | 23.6 | 45.5 | 48.3 | 60.0 | 76.2 | 7.5 | 5.06 | 34.62 | 58.15 |
| ss_low_rc | ss | low | 110 | 1.62 | 22.7 | 46.5 | 50.7 | 65.3 | 75.2 | 7.6 | 5.20 | 34.46 | 2.84 |
| ff_high_rc | ff | high | 110 | 1.62 | 20.7 | 44.2 | 50.9 | 60.9 | 83.5 | 9.1 | 6.68 | 26.19 | 58.10 |

Every cell has a figure. The macro starts, settles and holds its loop at every crossing.

## Limits missed

No limit of the specification is missed at any crossing, and PSRR at 10 kHz meets the design target of 43 dB at every crossing. The worst figures are 23.6 ppm/C against 70 ppm/C (ff_hot_low), 44.2 dB against 40 dB at 10 kHz (ff_high_rc), 75.2 degrees against 50 degrees (ss_low_rc), 6.69 us against 20 us (ss_cold_low), and 58.15 nA against 200 nA in power-down (ff_hot_low). The active current at typical is 30.52 uA against 35 uA.

One stretch row is missed. PSRR at DC is 48.3 dB at ff_hot_low, 50.7 dB at ss_low_rc and 50.9 dB at ff_high_rc, against the stretch bar of 55 dB. All three sit at 110 C and 1.62 V, where the output copy MO runs with about 0.7 V across it, 0.1 V less than MA and MB, close enough to its knee that its current rises 2.5 times as fast with the supply as theirs (505 against 200 ppm for a step from 1.62 V to 1.72 V at ff, from two operating points of a hand-run deck through `python3 -m wakeref.bench deck`). A supply step then moves the ladder current further than the loop moves the core current. The 1 ms ramp needs 41 dB there (design review, finding 8), which is met. The miss stands in `signoff/pending` with its figure.

Note that the active current limit applies at typical only. With ss transistors and low resistors the macro draws 34.46 to 36.20 uA over the four ends of the ranges (the `--ends` run below), which would miss 35 uA at 1.98 V if the limit applied there.

## Placing the passive crossings

The two crossings of passives against transistors are placed at the end of the temperature and supply ranges that is worst for each. Running both at all four ends (`python3 -m wakeref.crossings --ends ss_low_rc ff_high_rc`, every bench but TC, 45 s) shows that 110 C and 1.62 V gives the lowest PSRR for both, at 10 kHz and at DC, which is the figure with the least margin. The gain margin, which has no limit, is lowest at 110 C and 1.98 V for ss_low_rc (7.1 dB), and the power-down current of ff_high_rc is highest at 110 C and 1.98 V (61.3 nA), which the section on power-down leakage covers.

| Crossing | Transistors | R and C | Temp (C) | VDD (V) | PSRR 10 kHz (dB) | PSRR DC (dB) | Loop gain (dB) | PM (deg) | GM (dB) | Wake-up (us) | Active (uA) | PD (nA) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_low_rc_0c_1.62v | ss | low | 0 | 1.62 | 48.8 | 59.6 | 66.9 | 77.3 | 7.9 | 4.90 | 34.58 | 0.29 |
| ss_low_rc_0c_1.98v | ss | low | 0 | 1.98 | 49.8 | 70.1 | 68.1 | 75.5 | 7.2 | 4.27 | 36.20 | 0.49 |
| ss_low_rc_110c_1.62v | ss | low | 110 | 1.62 | 46.5 | 50.7 | 65.3 | 75.2 | 7.6 | 5.20 | 34.46 | 2.84 |
| ss_low_rc_110c_1.98v | ss | low | 110 | 1.98 | 48.8 | 60.6 | 66.1 | 73.8 | 7.1 | 4.55 | 35.79 | 3.14 |
| ff_high_rc_0c_1.62v | ff | high | 0 | 1.62 | 45.6 | 55.5 | 67.4 | 84.8 | 8.9 | 7.61 | 26.41 | 0.39 |
| ff_high_rc_0c_1.98v | ff | high | 0 | 1.98 | 46.6 | 70.2 | 68.0 | 84.2 | 8.2 | 6.39 | 27.51 | 0.76 |
| ff_high_rc_110c_1.62v | ff | high | 110 | 1.62 | 44.2 | 50.9 | 60.9 | 83.5 | 9.1 | 6.68 | 26.19 | 58.10 |
| ff_high_rc_110c_1.98v | ff | high | 110 | 1.98 | 45.4 | 57.5 | 61.4 | 82.8 | 8.7 | 6.00 | 27.18 | 61.34 |

## One bench at a crossing

The passive corner is set by the `RES` and `CAP` environment variables (`nom`, `low` or `high`), next to `CORNER`, `TEMP` and `VDD`, for every bench run through `python3 -m wakeref.bench`. For example, `CORNER=ss RES=low CAP=low TEMP=110 python3 -m wakeref.bench deck bench/psrr.sp` runs the supply rejection bench of ss_low_rc at 1.62 V and 110 C. Nominal resistors cannot be combined with low or high capacitors, because the kit has no section that does so. `make sim` and `make wake` go through the sign-off tool, which takes its corners from its configuration and does not read `RES` or `CAP`.

## Power-down leakage

The power-down current is highest with ff transistors at 110 C and 1.98 V. The passives move it by less than 0.1 nA (61.40 nA with low resistors and capacitors, 61.34 nA with high ones), so the paths below are from the ff corner itself. In power-down, MPD pulls G to VDD and MPD2 pulls VBP to VDD, so every pfet whose gate is on G or VBP sits at a source-gate voltage of zero. The lvt devices among them leak 1.0 to 1.6 nA per micrometre of width at ff and 110 C, and they carry 57.3 nA, 93 % of the total.

The deck `bench/pd_paths.sp` is a copy of the iq bench with the blocks wired as at the top and a 0 V source in the VDD pin of each block. It averages the block currents from 70 to 80 us as the iq bench does, and prints the drain current of each pfet on VDD at 80 us. You run it with

```
CORNER=ff python3 -m wakeref.bench deck bench/pd_paths.sp
```

| Block | Device | Path | Current (nA) |
|---|---|---|---|
| ota | MP11, amplifier tail (lvt, 29.55 um by 2 um) | into S, through the input pair to X, which MND1 holds at ground | 29.33 |
| mirror | MA1, MA2, MB1, MB2, MO, MP (lvt, 2.94 um by 3 um) | into A, B, TOP and PROBE, 3.09 nA each | 18.53 |
| mirror | MT (lvt, 2.94 um by 3 um) | into IB and the diode MB1 of otabias | 3.01 |
| startup | MC0, comparator tail (lvt, 4.16 um by 2 um) | into CT, to ground through MC1 and through MC2 and MKK | 6.47 |
| ota | MPD2, pull-up of VBP | into VBP, sunk by MB2 of otabias, which mirrors the 3.01 nA of MT | 2.55 |
| mirror | MPD, pull-up of G | into G, sunk by MK3 of the start-up (0.16 nA) and MN6 of the amplifier (0.10 nA) | 0.34 |
| ladder | 62 tree-switch pfets and 5 bit inverters | reverse-biased junctions on the VDD well, and the inverters | 1.09 |
| mirror, ota, startup | other devices | well junctions and the pfets at zero drain-source voltage (MP7, MP12) | 0.08 |
| **Total** | | | **61.40** |

The block totals are 21.94 nA (mirror), 31.89 nA (ota), 6.48 nA (startup) and 1.09 nA (ladder), and the trim pin draws nothing. Of the ladder's 1.09 nA, the wells of the tree switches carry 1.03 nA. About 0.25 nA of that is the 1 pS conductance that ngspice places across each of the 124 junctions, not leakage of the devices. This split was found in a scratch copy of the ladder netlist with the switch wells on a source of their own, and by a run with `.option gmin=1e-15`, which cut the well current to 0.78 nA. That copy is not kept.
