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

The figures are from the sign-off run of revision 77729e5 in a clean clone (`signoff run signoff/wakeref.toml`, which ended in SIGNOFF PASS), at the three corners of the specification: tt (1.8 V, 27 C), ss (1.62 V, 0 C, high resistors and capacitors) and ff (1.98 V, 110 C, low resistors and capacitors). In every run the amplifier and the pnp array are the extracted layout (capacitance only) and the other blocks (core resistors, mirror, amplifier bias, ladder, start-up) are schematic with estimated wire loads. The sign-off tool labels such rows "met on the schematic" because part of the netlist is schematic, and its note names the schematic blocks.

| Row | Limit | Worst | Where | Netlist |
|---|---|---|---|---|
| VREF error after trim, 30 mismatch samples | ±2 mV | −1.27 mV, untrimmed sigma 12.86 mV | tt, sample 19 | extracted core |
| VREF error after trim, every corner | ±2 mV | −1.02 mV | tt | extracted core |
| Whole macro through every mode | ±2 mV | −1.02 mV | tt | extracted core |
| Temperature coefficient, box method | 70 ppm/C | 18.9 ppm/C | ff | extracted core |
| Temperature coefficient at typical (stretch) | 35 ppm/C | 17.9 ppm/C | tt | extracted core |
| PSRR at 10 kHz | 40 dB | 56.0 dB | ss | extracted core |
| PSRR at DC (stretch) | 55 dB | 60.1 dB | ss | extracted core |
| Loop phase margin, 2 pF | 50 deg | 76.9 deg | ff | extracted core |
| Wake-up from PD falling | 20 us | 2.68 us | ss | extracted core |
| Start-up on a 1 us ramp | 20 us | 2.57 us | ss | extracted core |
| Start-up on a 1 ms ramp | 20 us | 0 us | settled before VDD reaches 1.62 V | extracted core |
| Active current | 35 uA | 30.5 uA | tt | extracted core |
| Power-down current | 200 nA | 3.2 nA | ff | extracted core |
| Model against transistors, 0 to 110 C | 1 mV | 0.230 mV | tt | model against the extracted core and schematic blocks |

The project holds its own design targets in the same run, beyond the specification:

| Own row | Target | Worst | Where |
|---|---|---|---|
| Wake-up from PD falling, every corner | 4 us | 2.68 us | ss |
| Wake-up from PD falling, 30 mismatch samples at ss and ff | 4 us | 2.76 us | ss, sample 26 |
| Start-up on a 1 us ramp, every corner | 4 us | 2.57 us | ss |
| Start-up on a 1 us ramp, 30 mismatch samples at ss and ff | 4 us | 2.65 us | ss, sample 8 |
| Peak of VREF above its final value, wake-up and 1 us ramp, every corner and sample | 3 mV | 0.0001 mV | ss, sample 9 |
| Loop gain margin | 10 dB | 11.64 dB | ff |
| Loop gain margin, 30 mismatch samples at ss and ff | 10 dB | 11.46 dB | ff, sample 26 |
| Loop phase margin | 60 deg | 76.9 deg | ff |
| PSRR at 10 kHz, 30 mismatch samples at ss and ff | 43 dB | 53.6 dB | ss, sample 27 |
| VREF on a 0.18 V supply step in 1 us, up and back | 8 mV | 3.22 mV | ss |
| Active current | 31.5 uA | 30.5 uA | tt |
| Final mean VREF of the wake and ramp runs | 0.55 to 0.65 V | 0.6068 V | ss (least 0.6014 V, ff) |

The four planted faults of `tests/faults/` are each caught: the Miller capacitor at a quarter of its area by loop_pm, R1 at the length of an R2 unit by tc, the trim code formula's ratio upside down by vref_trimmed, and one Q2 unit left out of the array by qarray_dvbe in the core's sign-off. The design review lists their figures.

The datasheet (`doc/datasheet.md`, written by `make datasheet`) gives every row with its least, typical and greatest figure, and the typical curves over temperature, frequency, time and trim code. The model record (`doc/model.md`) gives the model's equations and fit, `make model` at the three corners, and the long records of `make records`. Of 1,000 model draws with the untrimmed sigma of this run, one lies beyond the trim's reach, and the trimmed TC of the others is at most 23.0 ppm/C.

The loop's gain margin and its closed-loop poles at each corner are in the design review table, from `make poles` on the extracted core. The loop bench prints the gain margin as `gm_db`, with the frequency of its phase crossing as `f180_hz`, so you can read it from `signoff sim signoff/wakeref.toml loop` at any corner. The crossings of process, passives, temperature and supply, the kit's process skews sf and fs among them, are in the crossings record (`make crossings`, schematic), with supply rejection and loop margins over the 30 mismatch samples at each crossing: every design target holds at every crossing, with the least margins in PSRR at DC over mismatch (52.2 dB against 50 dB) and in gain margin over mismatch (11.5 dB against 10 dB).

`signoff/pending` holds one row, `extracted_label`, a fault of the sign-off tool's labels (the rows above say "on the schematic" although the core in them is extracted). Both sign-offs end in SIGNOFF PASS (`signoff run signoff/wakeref.toml` and `signoff run signoff/core.toml`).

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

Every mirror device on G is a degenerated pfet_01v8_lvt. The units into A, B, TOP and PROBE each drive their node through an lvt cascode of 32/1 um, whose common gate VCAS comes from a replica: a seventh of a unit over eight degeneration units (one more than a seventh needs) and a cascode diode, fed from the IB line. VCAS therefore sits one unit VSG, plus about 36 mV, under the degenerated source, and each unit keeps its VSG less the cascode's VSG as VSD, about 0.12 V above VDSAT at the cold, low-supply end, whatever VDD does. MO then copies MA and MB at the same drain voltage, and a supply step no longer reaches the units' currents through their output conductance. Each unit hangs from VDD through a regular-Vt switch on PDBUF, a buffered copy of PD, which cuts it in power-down, and VCAS rests at ground there. The two MO units feed a ladder of half the resistance that one unit would need, which halves the tap resistance that VREF settles through. The probe unit MPROBE and the bias unit MT are half units. The amplifier's bias is mostly a copy of MT through a mirror of equal NMOS units, which keeps its gain-bandwidth nearly the same over the corners, plus a small floor from a resistor, which keeps it running while the core carries no current.

A 0.7 pF capacitor from VDD to D1, the diode node of the amplifier's NMOS mirror load, equals Cc. On a fast supply step the mirror draws its current out of X, and the Miller integrator raises G as fast as VDD, so the units keep their VSG and VREF moves by about 3 mV for a step of 0.18 V in 1 us.

The start-up is a PMOS probe unit into a replica of R2, a small regular-Vt pair that compares the probe voltage with node A, and NMOS pull-downs driven from the pair's current. While the core is off or in its dead zone (pnps not yet conducting), one pull-down sinks current from G, which breaks the zero-current state, one sinks current from node B, which the amplifier reads as a request for more current, and one sinks current from VBP, which holds the amplifier's bias up. All fade together as the probe voltage passes node A, so no switch is released and the amplifier is already pulling G down when the kick goes. MT has no cascode, so the kick on G drives IB at once, and the replica's sink pulls VCAS to its level. As PD falls, a 0.8 pF capacitor from PDBUF drops VBP by about 0.5 V, so the amplifier and the comparator are biased at once rather than after the floor has charged VBP.

## Core layout

The amplifier (`ota`) and the pnp array (`qarray`) are drawn by `layout/core.py`. It takes the MOSFETs, the Rz units and the two MIM capacitors from Magic's device generators at the sizes of `netlist/sizes.spice`, and places the kit's fixed pnp cell 25 times. Q1 is in the centre of the array, the eight Q2 units are around it, and 16 dummies with every terminal on GND form the outer ring. The input pair and the NMOS mirror load are each drawn as A B B A with a dummy at each end, and the input pair has its own n-well on its common source S. The tail switch MPS sits beside the tail MP11 in the bias row, so the node ST between them stays short.

The capacitors form a row under the NMOS row. The supply feedforward capacitor CF sits under the mirror load, where D1 drops onto its top plate on met4 over MN3, and its bottom plate reaches the VDD strap through a 2 um met3 spine on the left edge. Cc sits under MN6, fed from X by a met3 drop at the foot of the X riser and from Z by a met4 drop over the last Rz unit.

![The drawn core, ota on the left and qarray on the right](doc/core_layout.png)

| Cell | Ports | Area | Extracted wiring |
|---|---|---|---|
| `ota` | INP INN G VBP PD PDB PDBUF VDD GND | 4201 um² | 405 fF |
| `qarray` | EA EB GND | 1086 um² (33 um square) | 11 fF |

`signoff run signoff/core.toml` checks both cells for DRC (the kit's KLayout deck and Magic's rules), LVS and extraction, and holds each cell alone to its own rows, on the extracted netlists (sign-off run of revision 77729e5):

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| Amplifier open-loop DC gain into the mirror gates | at least 70 dB | 76.1 dB | 75.5 dB | 76.7 dB |
| Amplifier unity-gain frequency into the mirror gates | at least 12 MHz | 17.5 MHz | 21.3 MHz | 12.5 MHz |
| Delta-VBE of Q1 against the eight Q2 units, 27 C | 52.5 to 56.5 mV | 54.45 mV | 54.47 mV | 54.43 mV |

The planted layout fault leaves one Q2 unit out of the array, which then reads 50.9 mV and fails the delta-VBE row. The picture is drawn from the GDS by `doc/core_layout.py`, with KLayout's Python module (`$PYTHON_EXE doc/core_layout.py` after `make gds`).

## Use

You need the SKY130 kit under `$PDK_ROOT`, ngspice 45, OpenVAF (the model), GNU make, Magic (device generation and extraction), netgen (LVS), KLayout (DRC and the layout picture) and the sign-off tool `signoff`, which judges every row of the specification and plants the faults of `tests/faults/`. Only a last line of `SIGNOFF PASS` from both `signoff run signoff/wakeref.toml` and `signoff run signoff/core.toml` is signed off.

On a fresh machine, set up and run the main job, the trim of one corner and mismatch seed:

```
python3 -m pip install -r requirements.txt && make size && make trim CORNER=tt SEED=7
make test
```

The test commands of the project, which `.ci/run` runs after installing what it needs, are below. CI runs both sign-offs and exits with the worse of their two statuses.

```
make size && make gds && python3 -m pytest -q tests
signoff run signoff/wakeref.toml
signoff run signoff/core.toml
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
| `make gds` | the GDS of `ota` and `qarray` in `build/layout/`, from `layout/core.py` |
| `make layout` | `make gds`, then DRC, LVS and extraction of the core through `signoff/core.toml` |
| `make model CORNER=tt` | the model bench at one corner: fits the Verilog-A model from block runs, compares it with the transistors and leaves the card in `build/model/wakeref_tt.mod` |
| `make records` | the long records with the typical model card: trim over temperature for 1,000 mismatch draws, VREF over supply and code (`doc/model.md`) |
| `make datasheet` | `doc/datasheet.md` and its plots in `doc/datasheet/`, from the sign-off run in `build/signoff/wakeref/` (run first if it is missing) and the trim-code sweep `bench/vref_codes.sp` at tt. `SIM=` names `signoff sim` folders that supply a data file the run lacks |


## CI time

The CPU time of CI is held to about half of what it was, because a later change extracts every leaf, which slows each transient, and a machine of this kind may have only two cores. The wake and ramp benches run 21 us past their start instant plus the final-value window instead of 55 us, with a 50 ns step limit at reltol 1e-4 and only VREF and PD saved, and the settling measurement refuses a run that still drifts at its end. The figures below are a benchmark, not a test: `.ci/run` in clean clones of revision e4ccc48 and of revision 77729e5, run one after the other on the same machine (8 cores) with an empty HOME, and then each stage of it timed alone in the same clones.

| CPU time, user plus sys | e4ccc48 | 77729e5 |
|---|---|---|
| `.ci/run`, whole | 2159 s (351 s elapsed) | 910 s (188 s elapsed) |
| `signoff run signoff/wakeref.toml` | 2038 s (94 %) | 808 s (89 %) |
| `python3 -m pytest -q tests` | 30 s (1 %) | 31 s (3 %) |
| `signoff run signoff/core.toml` | 14 s (1 %) | 15 s (2 %) |
| `make size` and `make gds` | 3 s | 3 s |
| the rest (packages, Python environment) | about 74 s (3 %) | about 53 s (6 %) |

The new revision runs 123 more transients and AC runs than the old one (the rows psrr_10k_mismatch, loop_gm_mismatch and supply_step), and its whole CI run takes 0.42 of the old CPU time. The rest is the whole run less the stages timed alone, so it also holds the difference between two runs.

## Layout of the project

| Path | Contents |
|---|---|
| `model/` | the Verilog-A model `wakeref.va` |
| `netlist/` | one block a file, `sizes.spice` (generated by `wakeref/sizing.py`), `ladder.spice` (generated by `netlist/gen_ladder.py`), the top `wakeref.spice` |
| `bench/` | ngspice decks |
| `layout/` | the gdstk script of the core |
| `wakeref/` | sizing, gm/ID tables, trim procedure, settling, box-method and loop measurements, runs of the whole macro, command benches, the model fit and long records, the datasheet generator |
| `signoff/` | the sign-off configurations of the macro and the core, the copied limits, `pending` |
| `tests/`, `tests/cases/`, `tests/faults/` | pytest, own inputs, planted faults |
| `doc/` | datasheet and its plots (generated), model notes and the long records, design review table, design notes, crossings record, ladder notes, the core layout picture and its script |
