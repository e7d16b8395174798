# Corner crossings

The sign-off corners pair slow transistors with high resistors and capacitors, a 1.62 V supply and 0 C (ss), and fast transistors with low passives, 1.98 V and 110 C (ff). A die can land on other combinations within the specified ranges of 1.62 to 1.98 V and 0 to 110 C, so the short benches of the macro are run once, outside CI, at five crossings of those corners, with tt as the reference. You run them, after `make size`, with

```
make crossings
```

The target calls `python3 -m wakeref.crossings`, prints its progress, and writes one Markdown table to standard output. It runs two ngspice processes at a time and takes about 2 minutes (123 s for the table below). A bench that stops or gives no figure shows **failed** in its cells, the error is listed under the table, and the command exits with status 1.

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
| tt | tt | nom | 27 | 1.80 | 19.9 | 47.5 | 64.6 | 67.6 | 78.2 | 7.7 | 5.88 | 30.60 | 0.46 |
| ss_cold_low | ss | high | 0 | 1.62 | 20.5 | 45.4 | 62.8 | 66.7 | 83.7 | 9.3 | 6.78 | 26.26 | 0.29 |
| ss_cold_high | ss | high | 0 | 1.98 | 20.3 | 46.3 | 64.0 | 67.8 | 82.6 | 8.3 | 5.89 | 27.40 | 0.49 |
| ff_hot_low | ff | low | 110 | 1.62 | 20.5 | 47.8 | 56.0 | 60.0 | 74.5 | 7.2 | 5.11 | 34.68 | 57.52 |
| ss_low_rc | ss | low | 110 | 1.62 | 20.2 | 48.2 | 59.8 | 65.2 | 73.5 | 7.2 | 5.28 | 34.53 | 2.82 |
| ff_high_rc | ff | high | 110 | 1.62 | 19.6 | 44.9 | 57.4 | 60.9 | 82.0 | 8.7 | 6.75 | 26.22 | 57.47 |

Every cell has a figure. The macro starts, settles and holds its loop at every crossing.

## Limits missed

No limit of the specification is missed at any crossing, and PSRR at 10 kHz meets the design target of 43 dB at every crossing. The worst figures are 20.5 ppm/C against 70 ppm/C (ss_cold_low and ff_hot_low), 44.9 dB against 40 dB at 10 kHz (ff_high_rc), 73.5 degrees against 50 degrees (ss_low_rc), 6.78 us against 20 us (ss_cold_low), and 57.52 nA against 200 nA in power-down (ff_hot_low). The active current at typical is 30.60 uA against 35 uA, and TC at typical is 19.9 ppm/C against the stretch bar of 35 ppm/C.

The stretch bar of 55 dB on PSRR at DC is also met at every crossing. The lowest figure is 56.0 dB at ff_hot_low, and the next section gives the fix that brought it there.

Note that the active current limit applies at typical only. With ss transistors and low resistors the macro draws 34.53 to 36.29 uA over the four ends of the ranges (the `--ends` run below), which would miss 35 uA at 1.98 V if the limit applied there.

## Supply rejection at DC

Before the mirror units were cascoded, PSRR at DC was 48.3 dB at ff_hot_low, 50.7 dB at ss_low_rc and 50.9 dB at ff_high_rc. All three sit at 110 C and 1.62 V, where the output copy MO ran with about 0.7 V across it, 0.1 V less than MA and MB, close enough to its knee that its current rose 2.5 times as fast with the supply as theirs (505 against 200 ppm for a step from 1.62 V to 1.72 V at ff). A supply step then moved the ladder current further than the loop moved the core current.

One design attempt was made, and it met the bar at every crossing. MA1, MA2, MB1, MB2 and MO each drive their node through a regular-Vt cascode (pfet_01v8, 16 um by 0.5 um) whose gate is on GND and whose well is on its source. The cascode runs in weak inversion at one unit current, so the drain of every unit sits at the same voltage, the cascode's own VSG, whatever A and TOP do. MPROBE and MT have no cascode, because they need no copy accuracy. With MO now matched to MA over temperature, R2/R1 was brought back from 11.04 to 10.90 and the PTAT current from 2.097 uA to 2.084 uA, which keeps the untrimmed VREF at 604.1 mV at tt.

| Attempt | Change | ff_hot_low (dB) | ss_low_rc (dB) | ff_high_rc (dB) | Command |
|---|---|---|---|---|---|
| Before | No cascodes, R2/R1 = 11.04 | 48.3 | 50.7 | 50.9 | `python3 -m wakeref.crossings ff_hot_low ss_low_rc ff_high_rc` |
| 1 | Cascodes on MA, MB and MO, gates on GND, R2/R1 = 10.90 | 56.0 | 59.8 | 57.4 | `python3 -m wakeref.crossings` |

The cascodes cost some of the DC rejection where it had margin, from 72.3 to 64.6 dB at tt and from 68.1 to 64.0 dB at ss_cold_high. They also take 1.3 to 1.8 degrees of phase margin and 0.3 to 0.4 dB of gain margin at every crossing, add up to 0.09 us to the wake-up and up to 0.15 uA to the active current (30.60 uA at tt), and lower the power-down current by about 0.6 nA. Because every cascode has its well on its own source, the mirror will need five more n-wells when it is drawn. PSRR at 10 kHz moves by −0.2 to +2.3 dB and the loop gain by at most 0.2 dB. TC falls at every crossing, most at ff_hot_low (23.6 to 20.5 ppm/C) and ss_low_rc (22.7 to 20.2 ppm/C).

The deck `bench/mirror_step.sp` prints the headroom of MA1, MO and their cascodes at the operating point, and the change of their currents, of the amplifier's input offset V(A) − V(B) and of VREF for a step of the supply from its set value to 0.1 V above it. You run it at a crossing with, for example,

```
CORNER=ff RES=low CAP=low TEMP=110 VDD=1.62 python3 -m wakeref.bench deck bench/mirror_step.sp
```

| Crossing | TOP (V) | A (V) | VSD of MA1 (V) | VDSAT of MA1 (V) | VSD of MO (V) | VSG of cascode (V) | VSD of MA1 cascode (V) | VSD of MO cascode (V) | MA1 step (ppm) | MO step (ppm) | Offset step (uV) | Step rejection (dB) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_low | 0.641 | 0.748 | 0.351 | 0.232 | 0.352 | 1.017 | 0.270 | 0.375 | 164 | 112 | −16.3 | 63.0 |
| ff_hot_low | 0.646 | 0.546 | 0.583 | 0.348 | 0.580 | 0.782 | 0.236 | 0.139 | 201 | 234 | −20.2 | 56.8 |
| ss_low_rc | 0.647 | 0.547 | 0.548 | 0.325 | 0.547 | 0.816 | 0.269 | 0.171 | 115 | 139 | −11.6 | 61.1 |
| ff_high_rc | 0.640 | 0.547 | 0.602 | 0.308 | 0.600 | 0.763 | 0.216 | 0.126 | 186 | 205 | −18.7 | 57.9 |

MO now follows MA to within 52 ppm for the step (33 ppm at ff_hot_low), against 305 ppm before. What is left at ff_hot_low is the core current itself: the amplifier's input offset moves by −20 uV for the 0.1 V step, which moves MA and MO alike by about 200 ppm. A further gain there would have to come from the amplifier's own supply rejection, not from the mirror.

The least headroom is in two places. MA1 has 0.12 V above its VDSAT at ss_cold_low, where the cascode's VSG is highest. The cascode of MO has 0.126 V across it at ff_high_rc, about four thermal voltages at 110 C, because TOP sits 0.09 V above A when hot. A die with a high untrimmed VREF raises TOP by the same fraction and eats into that margin. The two largest-offset mismatch samples of the sign-off run (seeds 17 and 25) at ff_high_rc leave the cascode of MO 0.124 V and 0.128 V, with a step rejection of 58.0 dB and 58.7 dB (`CORNER=ff RES=high CAP=high TEMP=110 VDD=1.62 SEED=17 python3 -m wakeref.bench deck bench/mirror_step.sp`, and the same with `SEED=25`). No other seeds were run.

## Placing the passive crossings

The two crossings of passives against transistors are placed at the end of the temperature and supply ranges that is worst for each. Running both at all four ends (`python3 -m wakeref.crossings --ends ss_low_rc ff_high_rc`, every bench but TC, 60 s) shows that 110 C and 1.62 V gives the lowest PSRR for both, at 10 kHz and at DC, which is the figure with the least margin. The gain margin, which has no limit, is lowest at 110 C and 1.98 V for ss_low_rc (6.7 dB), and the power-down current of ff_high_rc is highest at 110 C and 1.98 V (60.7 nA), which the section on power-down leakage covers.

| Crossing | Transistors | R and C | Temp (C) | VDD (V) | PSRR 10 kHz (dB) | PSRR DC (dB) | Loop gain (dB) | PM (deg) | GM (dB) | Wake-up (us) | Active (uA) | PD (nA) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_low_rc_0c_1.62v | ss | low | 0 | 1.62 | 48.7 | 63.9 | 66.5 | 76.1 | 7.6 | 4.97 | 34.87 | 0.29 |
| ss_low_rc_0c_1.98v | ss | low | 0 | 1.98 | 49.7 | 64.4 | 68.1 | 73.4 | 6.8 | 4.32 | 36.29 | 0.49 |
| ss_low_rc_110c_1.62v | ss | low | 110 | 1.62 | 48.2 | 59.8 | 65.2 | 73.5 | 7.2 | 5.28 | 34.53 | 2.82 |
| ss_low_rc_110c_1.98v | ss | low | 110 | 1.98 | 48.9 | 63.6 | 66.1 | 71.8 | 6.7 | 4.61 | 35.80 | 3.13 |
| ff_high_rc_0c_1.62v | ff | high | 0 | 1.62 | 45.8 | 74.1 | 67.3 | 83.4 | 8.5 | 7.70 | 26.54 | 0.39 |
| ff_high_rc_0c_1.98v | ff | high | 0 | 1.98 | 46.5 | 64.8 | 68.1 | 82.4 | 7.8 | 6.46 | 27.57 | 0.76 |
| ff_high_rc_110c_1.62v | ff | high | 110 | 1.62 | 44.9 | 57.4 | 60.9 | 82.0 | 8.7 | 6.75 | 26.22 | 57.47 |
| ff_high_rc_110c_1.98v | ff | high | 110 | 1.98 | 45.4 | 59.0 | 61.4 | 81.1 | 8.3 | 6.05 | 27.18 | 60.71 |

## One bench at a crossing

The passive corner is set by the `RES` and `CAP` environment variables (`nom`, `low` or `high`), next to `CORNER`, `TEMP` and `VDD`, for every bench run through `python3 -m wakeref.bench`. For example, `CORNER=ss RES=low CAP=low TEMP=110 python3 -m wakeref.bench deck bench/psrr.sp` runs the supply rejection bench of ss_low_rc at 1.62 V and 110 C. Nominal resistors cannot be combined with low or high capacitors, because the kit has no section that does so. `CORNER` also takes the kit's process skews `sf` and `fs`. Their passives are nominal unless `RES` and `CAP` set them, and without `TEMP` and `VDD` they run at 27 C and 1.8 V. Note that in the kit's models `sf` gives fast nfets and slow pfets and `fs` the reverse, although the comments of the model library say otherwise. The crossings keep the kit's names. `make sim` and `make wake` go through the sign-off tool, which takes its corners from its configuration and does not read `RES` or `CAP`.

## Power-down leakage

The power-down current is highest with ff transistors at 110 C and 1.98 V. The passives move it by less than 0.1 nA (60.76 nA with low resistors and capacitors, 60.71 nA with high ones), so the paths below are from the ff corner itself. In power-down, MPD pulls G to VDD and MPD2 pulls VBP to VDD, so every pfet whose gate is on G or VBP sits at a source-gate voltage of zero. The lvt devices among them leak 1.0 to 1.6 nA per micrometre of width at ff and 110 C, and they carry 56.7 nA, 93 % of the total.

The deck `bench/pd_paths.sp` is a copy of the iq bench with the blocks wired as at the top and a 0 V source in the VDD pin of each block. It averages the block currents from 70 to 80 us as the iq bench does, and prints the drain current of each pfet on VDD at 80 us. You run it with

```
CORNER=ff python3 -m wakeref.bench deck bench/pd_paths.sp
```

| Block | Device | Path | Current (nA) |
|---|---|---|---|
| ota | MP11, amplifier tail (lvt, 29.55 um by 2 um) | into S, through the input pair to X, which MND1 holds at ground | 29.33 |
| mirror | MA1, MA2, MB1, MB2, MO, MP (lvt, 2.94 um by 3 um) | into A, B, TOP and PROBE, 2.96 nA each through the cascodes, 3.09 nA for MP | 17.90 |
| mirror | MT (lvt, 2.94 um by 3 um) | into IB and the diode MB1 of otabias | 3.01 |
| startup | MC0, comparator tail (lvt, 4.16 um by 2 um) | into CT, to ground through MC1 and through MC2 and MKK | 6.47 |
| ota | MPD2, pull-up of VBP | into VBP, sunk by MB2 of otabias, which mirrors the 3.01 nA of MT | 2.54 |
| mirror | MPD, pull-up of G | into G, sunk by MK3 of the start-up (0.16 nA) and MN6 of the amplifier (0.10 nA) | 0.32 |
| ladder | 62 tree-switch pfets and 5 bit inverters | reverse-biased junctions on the VDD well, and the inverters | 1.09 |
| mirror, ota, startup | other devices | well junctions and the pfets at zero drain-source voltage (MP7, MP12) | 0.11 |
| **Total** | | | **60.76** |

The block totals are 21.31 nA (mirror), 31.89 nA (ota), 6.48 nA (startup) and 1.09 nA (ladder), and the trim pin draws nothing. Of the ladder's 1.09 nA, the wells of the tree switches carry 1.03 nA. About 0.25 nA of that is the 1 pS conductance that ngspice places across each of the 124 junctions, not leakage of the devices. This split was found in a scratch copy of the ladder netlist with the switch wells on a source of their own, and by a run with `.option gmin=1e-15`, which cut the well current to 0.78 nA. That copy is not kept.
