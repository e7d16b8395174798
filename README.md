# wakeref

wakeref is a sub-1 V bandgap voltage reference hard macro in SKY130 with power-down and a defined wake-up. It delivers 0.600 V, trimmed at 27 C, to the clock and regulator blocks of a processor die, from a 1.62 V to 1.98 V supply over 0 C to 110 C. The core is a Banba current-mode bandgap: a two-stage Miller amplifier forces the emitter of one pnp (node A) and the top of R1 above eight pnps (node B) to the same voltage, so each branch carries a PTAT current ΔVBE/R1 plus a CTAT current VBE/R2. A full copy of the branch current flows into the trim ladder R3, and a 5-bit tap of it is VREF.

```
 VDD ──┬──────────┬──────────┬────────────┬─────────────┬──────────────┐
     MA (2)     MB (2)     MO (2)      MPROBE (½)     MT (½)      replica (1/7) ── VCAS
       │ cascode  │ cascode  │ cascode     │ cascode     │                           (cascode gates)
       A          B         TOP         PROBE           IB ── otabias: NMOS unit mirror
   Q1 ∥ R2a   R1 ─ Q2(x8)   R3 ladder   R2 replica            + resistor floor ── VBP
       │      ∥ R2b          │ 32 taps     │                  (amplifier tail, second-stage
       └─ in- ─ OTA ─ in+ ───┘ TG tree ── VREF ── 2 pF         load, start-up pair, replica sink)
                  │               ▲
   VDD ── CF ── D1 (mirror load)  TRIM[4:0]    start-up: pair compares PROBE with A, and
                  └──► G                       NMOS sinks pull G, B and VBP down until PROBE passes A
                                               PD: switches cut every unit, G and VBP to VDD,
                                               VCAS and VREF to GND; PD falling kicks VBP
```

## Results

The figures are from the sign-off runs of revision ee7f4b1 (`signoff run signoff/wakeref.toml`, `signoff/core.toml` and `signoff/macro.toml`, each of which ended in SIGNOFF PASS, and again in the CI run of revision 2577d6a), at the three corners of the specification: tt (1.8 V, 27 C), ss (1.62 V, 0 C, high resistors and capacitors) and ff (1.98 V, 110 C, low resistors and capacitors). Every block is drawn, and in every run of the macro's rows each block is its Magic extraction (capacitance only). The run of the whole drawn macro, with the wiring between the blocks, is the last row.

| Row | Limit | Worst | Where | Netlist |
|---|---|---|---|---|
| VREF error after trim, 30 mismatch samples | ±2 mV | −1.34 mV, untrimmed sigma 12.92 mV | tt, sample 10 | every block extracted |
| VREF error after trim, every corner | ±2 mV | 0.82 mV | ss | every block extracted |
| Whole macro through every mode | ±2 mV | −0.38 mV | tt | every block extracted |
| Temperature coefficient, box method | 70 ppm/C | 19.9 ppm/C | ss | every block extracted |
| Temperature coefficient at typical (stretch) | 35 ppm/C | 19.0 ppm/C | tt | every block extracted |
| PSRR at 10 kHz | 40 dB | 53.7 dB | ss | every block extracted |
| PSRR at DC (stretch) | 55 dB | 59.8 dB | ss | every block extracted |
| Loop phase margin, 2 pF | 50 deg | 84.6 deg | ff | every block extracted |
| Wake-up from PD falling | 20 us | 2.64 us | ss | every block extracted |
| Start-up on a 1 us ramp | 20 us | 2.66 us | ss | every block extracted |
| Start-up on a 1 ms ramp | 20 us | 0 us | settled before VDD reaches 1.62 V | every block extracted |
| Active current | 35 uA | 30.3 uA | tt | every block extracted |
| Power-down current | 200 nA | 3.4 nA | ff | every block extracted |
| Model against transistors, 0 to 110 C | 1 mV | 0.242 mV | tt | model against every block extracted |
| Wake-up from PD falling, whole macro | 20 us | 2.58 us | ss | whole macro extracted |

The project holds its own design targets in the same runs, beyond the specification:

| Own row | Target | Worst | Where |
|---|---|---|---|
| Wake-up from PD falling, every corner | 4 us | 2.64 us | ss |
| Wake-up from PD falling, 30 mismatch samples at ss and ff | 4 us | 2.76 us | ss, sample 24 |
| Wake-up from PD falling, whole macro extracted | 4 us | 2.58 us | ss |
| Start-up on a 1 us ramp, every corner | 4 us | 2.66 us | ss |
| Start-up on a 1 us ramp, 30 mismatch samples at ss and ff | 4 us | 2.74 us | ss, sample 18 |
| Peak of VREF above its final value, wake-up and 1 us ramp, tt, ss and ff of the sign-off and their samples, 2 pF | 3 mV | 0.0001 mV | ss, sample 25 |
| Loop gain margin | 10 dB | 11.91 dB | ff |
| Loop gain margin, 30 mismatch samples at ss and ff | 10 dB | 11.06 dB | ss, sample 29 |
| Loop phase margin | 60 deg | 84.6 deg | ff |
| PSRR at 10 kHz, 30 mismatch samples at ss and ff | 43 dB | 52.6 dB | ss, sample 2 |
| VREF on a 0.18 V supply step in 1 us, up and back | 8 mV | 4.43 mV | ss |
| Active current | 31.5 uA | 30.3 uA | tt |
| Final mean VREF of the wake and ramp runs | 0.55 to 0.65 V | 0.6104 V | ss (least 0.5990 V, ff) |

The four planted faults of `tests/faults/` are each caught: the Miller capacitor at a quarter of its area by loop_pm, R1 at the length of an R2 unit (in the netlist and the layout script) by tc, the trim code formula's ratio upside down by vref_trimmed, and one Q2 unit left out of the array by qarray_dvbe in the blocks' sign-off. The design review lists their figures.

The datasheet (`doc/datasheet.md`, written by `make datasheet`) gives every row with its least, typical and greatest figure, the typical curves over temperature, frequency, time and trim code, and the macro's outline, pins and areas. The model record (`doc/model.md`) gives the model's equations and fit, `make model` at the three corners, and the long records of `make records`. Of 1,000 model draws with the untrimmed sigma of this run, two lie beyond the trim's reach, and the trimmed TC of the others is at most 24.2 ppm/C. The draws carry only the amplifier's offset, so 24.2 ppm/C bounds those draws and not parts, whose own mismatch of the pnp pair, of R2 against R1 and of the mirror's copies into A and B tilts the trimmed curve and spreads the trimmed TC further. The untrimmed spread is mostly the amplifier's offset, which the chopped mode of later work is to shrink.

The loop's gain margin and its closed-loop poles at each corner are in the design review table, from `make poles` with every block extracted. The loop bench prints the gain margin as `gm_db`, with the frequency of its phase crossing as `f180_hz`, so you can read it from `signoff sim signoff/wakeref.toml loop` at any corner. The crossings of process, passives, temperature and supply, the kit's process skews sf and fs among them, are in the crossings record (`make crossings`, on the schematics, revision ee7f4b1), with supply rejection and loop margins over the 30 mismatch samples at each crossing: every design target holds at every crossing, with the least margins in PSRR at DC over mismatch (50.9 dB against 50 dB) and in gain margin over mismatch (11.0 dB against 10 dB). At the ends of the ranges, PSRR at DC at fs transistors, low passives, 110 C and 1.62 V stays at 54.4 dB against the 55 dB target. At 1.98 V and 0 C the whole drawn macro rises well above its final value for a short time after PD falls, at every process, which fails the 3 mV overshoot target. The specification's wake-up row still holds. The blocks extracted without the top cell's wiring do not show it (crossings record).

`signoff/pending` is empty. The sign-off tool labels each row of the macro "met" and writes netlist=configured in spec/values.csv now that every block is extracted.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 1.62 V to 1.98 V |
| GND | ground | substrate and analog ground |
| VREF | output | 0.600 V after trim, drives 2 pF, source resistance about 140 kΩ of string at code 31 plus the switch tree |
| PD | input | power-down, active high, CMOS levels of VDD |
| TRIM4 to TRIM0 | input | static trim code, TRIM0 is the least significant bit, 16 is the mid code |

The subcircuit is `wakeref VREF PD TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD GND` in `netlist/wakeref.spice`.

## Design

Every mirror device on G is a pfet_01v8_lvt degenerated by four res_high_po_0p69 units, the width of the core resistors R1 and R2. The units into A, B, TOP and PROBE each drive their node through an lvt cascode of 32/1 um, whose common gate VCAS comes from a replica: a seventh of a unit over eight degeneration units (one more than a seventh needs) and a cascode diode, fed from the IB line. VCAS therefore sits one unit VSG, plus about 36 mV, under the degenerated source, and each unit keeps its VSG less the cascode's VSG as VSD, about 0.12 V above VDSAT at the cold, low-supply end, whatever VDD does. MO then copies MA and MB at the same drain voltage, and a supply step no longer reaches the units' currents through their output conductance. Each unit hangs from VDD through a regular-Vt switch on PDBUF, a buffered copy of PD, which cuts it in power-down, and VCAS rests at ground there. The two MO units feed a ladder of half the resistance that one unit would need, which halves the tap resistance that VREF settles through. The probe unit MPROBE and the bias unit MT are half units. The amplifier's bias is mostly a copy of MT through a mirror of equal NMOS units, which keeps its gain-bandwidth nearly the same over the corners, plus a small floor from a resistor, which keeps it running while the core carries no current.

The amplifier is compensated by Cc of 0.9 pF with Rz of 4/gm6 (48 kohm) in series. A 0.9 pF capacitor from VDD to D1, the diode node of the amplifier's NMOS mirror load, equals Cc. On a fast supply step the mirror draws its current out of X, and the Miller integrator raises G as fast as VDD, so the units keep their VSG and VREF moves by about 4 mV for a step of 0.18 V in 1 us.

The start-up is a PMOS probe unit into a replica of R2, a small regular-Vt pair that compares the probe voltage with node A, and NMOS pull-downs driven from the pair's current. While the core is off or in its dead zone (pnps not yet conducting), one pull-down sinks current from G, which breaks the zero-current state, one sinks current from node B, which the amplifier reads as a request for more current, and one sinks current from VBP, which holds the amplifier's bias up. All fade together as the probe voltage passes node A, so no switch is released and the amplifier is already pulling G down when the kick goes. MT has no cascode, so the kick on G drives IB at once, and the replica's sink pulls VCAS to its level. As PD falls, a 0.8 pF capacitor from PDBUF drops VBP by about 0.5 V, so the amplifier and the comparator are biased at once rather than after the floor has charged VBP.

## Layout

![The drawn macro](doc/macro_layout.png)

The macro is 326.6 um wide and 244.5 um high (79,871 um2 by its LVS figure). Each block is drawn by its own script in `layout/` from Magic's device generators at the sizes of `netlist/sizes.spice` and the generated ladder, and `layout/wakeref.py` places them in two rows. The mirror and the ladder form the upper row with their pins on their bottom edges, and the pnp array, the core resistors, the amplifier, the start-up and the amplifier bias form the lower row with their pins on their top edges. Between the rows a channel carries one met4 track for each net, VDD and GND as 3 um rails, with met3 stubs down and up to the pads. The amplifier's G pad sits under the mirror's, so G is a short stub and one track, and VREF and the trim lines leave the ladder at the macro's top edge, away from the channel. The picture is drawn from the GDS by `doc/macro_layout.py` (`make picture`).

| Block | Matching | Size (um) | Area (um2) | Extracted wiring |
|---|---|---|---|---|
| `qarray` | Q1 in the centre, the eight Q2 units around it, 16 dummies as the outer ring | 33.5 x 34.5 | 1,153 | 15 fF |
| `bgres` | R2a and R2b units alternating in one row about R1, dummies at both ends, CA beside the row | 54.0 x 72.5 | 3,916 | 78 fF |
| `ota` | input pair and NMOS load each A B B A with end dummies, the pair in its own n-well on S, Cc and CF under the NMOS row | 53.7 x 86.5 | 4,647 | 442 fF |
| `mirror` | D A B O P T O B A D, common centroid with end dummies, the degeneration units interleaved in one row, each cascode in its own n-well | 124.9 x 126.6 | 15,819 | 527 fF |
| `otabias` | 64 floor units side by side, the 16 NMOS units in one row with end dummies | 58.2 x 85.6 | 4,981 | 135 fF |
| `startup` | one row of the 14 transistors, the 16 replica units and the kick capacitor beside it | 109.8 x 70.4 | 7,723 | 186 fF |
| `ladder` | R3 as one serpentine array of 246 equal units in a frame of dummies, the switch tree over the taps, the inverters and the PD clamp beside it | 140.5 x 130.4 | 18,325 | 1,079 fF |
| `wakeref` | every block, the channel, the rails and the pins | 326.6 x 244.5 | 79,871 | 2,716 fF |

Every resistor is a width-named res_high_po device, which Magic draws and netgen matches: the core resistors and the mirror's degeneration at 0.69 um, the amplifier's floor and the probe's replica at 0.35 um, Rz at 0.69 um and the ladder at 2.85 um (design notes).

The views handed to an integrator are the GDS (`build/layout/wakeref.gds`, built by `make gds` and never committed), the LEF abstract (`build/layout/wakeref.lef`, written by Magic in the same target, pins in the order of the subcircuit), the SPICE netlist (`netlist/wakeref.spice` and the files it includes), the Verilog-A model (`model/wakeref.va` with the card that `make model CORNER=tt` writes to `build/model/wakeref_tt.mod`, because the defaults in the model file are not a fit) and the xschem symbol (`netlist/wakeref.sym`). `tests/test_views.py` compares the pins of the symbol and of the LEF with the subcircuit and checks that every LEF pin reaches the outline. The pins sit on the macro's edges:

| Pin | Layer | Edge |
|---|---|---|
| VREF, TRIM4 to TRIM0 | met3 | top |
| PD | met4 | left |
| VDD, GND | met4, 3 um rails | left |

`signoff run signoff/core.toml` checks every block for DRC (the kit's KLayout deck and Magic's rules), LVS and extraction, and holds each block alone to its own row on its extracted netlist. `signoff run signoff/macro.toml` does the same for the top cell with its LEF and holds the whole extracted macro to the wake-up rows. Figures of the sign-off runs of revision ee7f4b1:

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| Amplifier open-loop DC gain into the mirror gates | at least 70 dB | 76.1 dB | 75.5 dB | 76.7 dB |
| Amplifier unity-gain frequency into the mirror gates | at least 12 MHz | 22.3 MHz | 24.1 MHz | 16.1 MHz |
| Delta-VBE of Q1 against the eight Q2 units, 27 C | 52.5 to 56.5 mV | 54.45 mV | 54.47 mV | 54.43 mV |
| R2/R1 of the core resistors, 27 C | 10.60 to 10.80 | 10.700 | 10.700 | 10.700 |
| Amplifier bias current into VBP | 1.54 to 2.05 uA | 1.788 uA | 1.713 uA | 1.867 uA |
| Probe level at which the kick on G falls under 100 nA, A at 0.6 V | 0.60 to 0.86 V | 0.750 V | 0.652 V | 0.777 V |
| Copy ratio of MO against MA, 27 C | 0.995 to 1.005 | 1.0001 | 1.0001 | 1.0001 |
| Ladder steps around code 16 against the string's mean unit | 0.9 to 1.1 | 1.0000 | 1.0001 | 1.0001 |
| Wake-up from PD falling, whole macro extracted | at most 20 us (4 us target) | 1.83 us | 2.58 us | 1.36 us |

The planted layout fault leaves one Q2 unit out of the array, which then reads 50.9 mV and fails the delta-VBE row.

## Use

You need the SKY130 kit under `$PDK_ROOT`, ngspice 45, OpenVAF (the model), GNU make, Magic (device generation and extraction), netgen (LVS), KLayout (DRC and the layout picture) and the sign-off tool `signoff`, which judges every row of the specification and plants the faults of `tests/faults/`. Only a last line of `SIGNOFF PASS` from each of `signoff run signoff/wakeref.toml`, `signoff run signoff/core.toml` and `signoff run signoff/macro.toml` is signed off.

On a fresh machine, set up and run the main job, the trim of one corner and mismatch seed:

```
python3 -m pip install -r requirements.txt && make size && make trim CORNER=tt SEED=7
make test
```

The test commands of the project, which `.ci/run` runs after installing what it needs, are below. CI runs the three sign-offs and exits with the worst of their statuses.

```
make size && make gds && python3 -m pytest -q tests
signoff run signoff/wakeref.toml
signoff run signoff/core.toml
signoff run signoff/macro.toml
```

| Target | What it does |
|---|---|
| `make size` | gm/ID tables from ngspice sweeps, `netlist/sizes.spice`, and the generated ladder |
| `make sim BENCH=psrr CORNER=ss` | one bench at one corner (`TEMP=` and `VDD=` move the corner) |
| `make trim CORNER=tt SEED=7` | untrimmed VREF, the 5-bit code and the trimmed VREF |
| `make wake CORNER=ff TEMP=110` | power-down and wake-up |
| `make codes CORNER=ss` | the ladder code sweep (step linearity) |
| `make poles` | loop figures, gain margin and the closed-loop poles and zeros at tt, ss and ff |
| `make crossings` | TC and the shape of the trimmed curve, PSRR, loop figures, wake-up, start-up on a 1 us ramp and their overshoot, the supply step and supply current at tt and at nine crossings of process, passives, temperature and supply, as one table with the design targets each crossing misses, then PSRR and loop margins over the 30 mismatch samples at each crossing |
| `make test` | the unit tests of the trim procedure and the measurements |
| `make gds` | the GDS of every block in `build/layout/`, four at a time from their scripts in `layout/`, then the top cell `wakeref.gds` and its LEF `wakeref.lef` |
| `make layout` | `make gds`, then DRC, LVS and extraction of every block through `signoff/core.toml`, and of the top cell with its LEF through `signoff/macro.toml` |
| `make picture` | `doc/macro_layout.png` from the GDS, with KLayout's Python module (`$PYTHON_EXE`) |
| `make model CORNER=tt` | the model bench at one corner: fits the Verilog-A model from block runs, compares it with the transistors and leaves the card in `build/model/wakeref_tt.mod` |
| `make records` | the long records with the typical model card: trim over temperature for 1,000 mismatch draws, VREF over supply and code (`doc/model.md`) |
| `make datasheet` | `doc/datasheet.md` and its plots in `doc/datasheet/`, from the sign-off run in `build/signoff/wakeref/` (run first if it is missing) and the trim-code sweep `bench/vref_codes.sp` at tt. `SIM=` names `signoff sim` folders that supply a data file the run lacks |


## CI time

`.ci/run` must finish within 15 minutes on 8 cores. On a clean clone of revision 2577d6a, with an empty HOME and a bare PATH on this 8-core machine, it took 4 min 38 s and 1,323 s of CPU time (user plus sys, from `/usr/bin/time -v`), with every block extracted in every run. The sign-off logs of that run give the elapsed time of their longest checks:

| Stage | Elapsed |
|---|---|
| `signoff run signoff/wakeref.toml`, rows | 175 s |
| `signoff run signoff/wakeref.toml`, planted faults | 44 s |
| `signoff run signoff/core.toml`, DRC, LVS, extraction, rows and the planted fault | about 20 s |
| `signoff run signoff/macro.toml`, DRC, LVS, extraction, LEF and the wake-up rows | about 30 s |
| `python3 -m pytest -q tests` | 13 s |

Before the blocks were drawn, on revision 77729e5, the whole run took 188 s and 910 s of CPU time. The wake and ramp benches run 21 us past their start instant plus the final-value window, with a 50 ns step limit at reltol 1e-4 and only VREF and PD saved, and the settling measurement refuses a run that still drifts at its end. That CI run gave the figures of the Results tables to the digits shown, except the whole macro's wake-up at ss and ff, 2.5764 us and 1.3616 us against 2.5759 us and 1.3625 us, after PD's track was carried out to the macro's edge.

## Layout of the project

| Path | Contents |
|---|---|
| `model/` | the Verilog-A model `wakeref.va` |
| `netlist/` | one block a file, `sizes.spice` (generated by `wakeref/sizing.py`), `ladder.spice` (generated by `netlist/gen_ladder.py`), the top `wakeref.spice` and its xschem symbol `wakeref.sym` |
| `bench/` | ngspice decks |
| `layout/` | one gdstk script a block, the top cell's script and the drawing helpers they share |
| `wakeref/` | sizing, gm/ID tables, trim procedure, settling, box-method and loop measurements, runs of the whole macro, command benches, the model fit and long records, the datasheet generator |
| `signoff/` | the sign-off configurations of the macro's rows, of the blocks and of the drawn macro, the copied limits, `pending` |
| `tests/`, `tests/cases/`, `tests/faults/` | pytest, own inputs, planted faults |
| `doc/` | datasheet and its plots (generated), model notes and the long records, design review table, design notes, crossings record, ladder notes, the macro's picture and its script |
