# wakeref

wakeref is a sub-1 V bandgap voltage reference hard macro in SKY130 with power-down and a defined wake-up. It delivers 0.600 V, trimmed at 27 C, to the clock and regulator blocks of a processor die, from a 1.62 V to 1.98 V supply over 0 C to 110 C. The core is a Banba current-mode bandgap: a two-stage Miller amplifier forces the emitter of one pnp (node A) and the top of R1 above eight pnps (node B) to the same voltage, so each branch carries a PTAT current ΔVBE/R1 plus a CTAT current VBE/R2. A half-size copy of the branch current flows into the trim ladder R3, and a 5-bit tap of it is VREF.

```
 VDD ──┬──────────┬──────────┬────────────┬─────────────┐
     MA (2)     MB (2)     MO (1)      MPROBE (1)     MT (1)
       │          │          │            │             │
       A          B         TOP         PROBE           IB ── otabias: NMOS mirror
   Q1 ∥ R2a   R1 ─ Q2(x8)   R3 ladder   R2 replica            + resistor floor ── VBP
       │      ∥ R2b          │ 32 taps     │                  (amplifier tail, second-stage
       └─ in- ─ OTA ─ in+ ───┘ TG tree ── VREF ── 2 pF         load, start-up pair)
                  │               ▲
                  └──► G      TRIM[4:0]        start-up: pair compares PROBE with A, and
                                               NMOS sinks pull G and B down until PROBE passes A
                                               PD: G and VBP to VDD, floor cut, VREF to GND
```

Every mirror device on G is a degenerated pfet_01v8_lvt. The amplifier's bias is mostly a copy of one core unit, which keeps its gain-bandwidth nearly the same over the corners, plus a small floor from a resistor, which keeps it running while the core carries no current.

The start-up is a PMOS probe unit into a replica of R2, a small pair that compares the probe voltage with node A, and two NMOS pull-downs driven from the pair's current. While the core is off or in its dead zone (pnps not yet conducting), one pull-down sinks current from G, which breaks the zero-current state, and the other sinks current from node B, which the amplifier reads as a request for more current. Both fade together as the probe voltage passes node A, near two thirds of the final current, so no switch is released and the amplifier is already pulling G down when the kick goes.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 1.62 V to 1.98 V |
| GND | ground | substrate and analog ground |
| VREF | output | 0.600 V after trim, drives 2 pF, source resistance up to 333 kΩ (the tap) |
| PD | input | power-down, active high, CMOS levels of VDD |
| TRIM4 to TRIM0 | input | static trim code, TRIM0 is the least significant bit, 16 is the mid code |

The subcircuit is `wakeref VREF PD TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD GND` in `netlist/wakeref.spice`.

## Results

The table is `build/signoff/wakeref/spec/table.md` of `signoff run signoff/wakeref.toml` on the schematic netlists with estimated wire loads, at the three corners of the specification (tt 1.8 V 27 C, ss 1.62 V 0 C with high resistors, ff 1.98 V 110 C with low resistors). It was run before the core was drawn, so no figure in it is from an extracted netlist. The figures of the drawn core are in the next section.

| Row | Limit | Worst | Where |
|---|---|---|---|
| VREF error after trim, 30 mismatch samples | ±2 mV | +1.40 mV | tt, sample 3 |
| Untrimmed VREF sigma (reported) | none | 9.70 mV | tt, 30 samples |
| VREF error after trim, every corner | ±2 mV | −1.09 mV | tt |
| Whole macro through every mode | ±2 mV | −1.09 mV | tt |
| Temperature coefficient, box method | 70 ppm/C | 21.9 ppm/C | ss |
| Temperature coefficient at typical (stretch) | 35 ppm/C | 19.4 ppm/C | tt |
| PSRR at 10 kHz | 40 dB | 40.2 dB | ss |
| PSRR at DC (stretch) | 55 dB | 55.4 dB | ff |
| Loop phase margin, 2 pF | 50 deg | 69.5 deg | ff |
| Wake-up from PD falling | 20 us | 4.91 us | ss |
| Start-up on a 1 us ramp | 20 us | 3.88 us | ss |
| Start-up on a 1 ms ramp | 20 us | 0 us | settled before VDD reaches 1.62 V |
| Active current | 35 uA | 24.1 uA | tt |
| Power-down current | 200 nA | 46.9 nA | ff |
| Model against transistors | 1 mV | not measured | the model is not built |
| Final mean VREF of the wake and both ramp runs (project's own rows) | 0.55 to 0.65 V | 0.6069 V | ff (least 0.6021 V, ss) |

The loop's gain margin and its closed-loop poles at each corner are in the design review table (finding 4), from `make poles`; the gain margin is 6.2 dB at ff.

What is not built yet stands in `signoff/pending`: the Verilog-A model and its row, the planted circuit and trim-decode faults and the datasheet. Until then the sign-off ends in SIGNOFF OPEN.

## Core layout

The amplifier (`ota`) and the pnp array (`qarray`) are drawn by `layout/core.py`. It takes the MOSFETs, the Rz units and the MIM capacitor from Magic's device generators at the sizes of `netlist/sizes.spice`, and places the kit's fixed pnp cell 25 times. Q1 is in the centre of the array, the eight Q2 units are around it, and 16 dummies with every terminal on GND form the outer ring. The input pair and the NMOS mirror load are each drawn as A B B A with a dummy at each end, and the input pair has its own n-well on its common source S.

![The drawn core, ota on the left and qarray on the right](doc/core_layout.png)

| Cell | Ports | Size |
|---|---|---|
| `ota` | INP INN G VBP PD PDB VDD GND | 3645 um² |
| `qarray` | EA EB GND | 1086 um² (33 um square) |

`signoff run signoff/core.toml` checks both cells for DRC (the kit's KLayout deck and Magic's rules), LVS and extraction, and holds each cell alone to its own rows, on the extracted netlists:

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| Amplifier open-loop DC gain into the mirror gates | at least 70 dB | 80.5 dB | 79.9 dB | 79.8 dB |
| Amplifier unity-gain frequency into the mirror gates | at least 12 MHz | 22.3 MHz | 22.1 MHz | 20.4 MHz |
| Delta-VBE of Q1 against the eight Q2 units, 27 C | 52.5 to 56.5 mV | 54.45 mV | 54.47 mV | 54.43 mV |

The planted layout fault leaves one Q2 unit out of the array, which then reads 50.9 mV. Every bench of `signoff/wakeref.toml` simulates the extracted ota and qarray. Single benches on the extracted core (`signoff sim`) gave these figures, which are within 0.8 degrees and 0.3 dB of the same benches on the schematic:

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| Loop phase margin, 2 pF | at least 50 deg | 75.6 deg | 80.8 deg | 70.6 deg |
| PSRR at 10 kHz | at least 40 dB | 47.9 dB | 45.0 dB | 48.4 dB |
| PSRR at DC (stretch) | at least 55 dB | 74.6 dB | 51.5 dB | 56.3 dB |

The picture is drawn from the GDS by `doc/core_layout.py`, with KLayout's Python module (`$PYTHON_EXE doc/core_layout.py` after `make gds`).

## Use

You need the SKY130 kit under `$PDK_ROOT`, ngspice 45, GNU make, Magic, netgen, KLayout and the sign-off tool `signoff`, which judges every row of the specification. Only a last line of `SIGNOFF PASS` from both `signoff run signoff/wakeref.toml` and `signoff run signoff/core.toml` is signed off.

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
| `make crossings` | TC, PSRR, loop figures, wake-up and supply current at tt and at five crossings of process, passives, temperature and supply, as one table |
| `make test` | the unit tests of the trim procedure and the measurements |
| `make gds` | the GDS of `ota` and `qarray` in `build/layout/`, from `layout/core.py` |
| `make layout` | `make gds`, then DRC, LVS and extraction of the core through `signoff/core.toml` |

`make model` and `make datasheet` are not built yet.

## Layout of the project

| Path | Contents |
|---|---|
| `netlist/` | one block a file, `sizes.spice` (generated by `wakeref/sizing.py`), `ladder.spice` (generated by `netlist/gen_ladder.py`), the top `wakeref.spice` |
| `bench/` | ngspice decks |
| `layout/` | the gdstk script of the core |
| `wakeref/` | sizing, gm/ID tables, trim procedure, settling, box-method and loop measurements, command benches |
| `signoff/` | the sign-off configurations of the macro and the core, the copied limits, `pending` |
| `tests/`, `tests/cases/`, `tests/faults/` | pytest, own inputs, planted faults |
| `doc/` | design review table, design notes, ladder notes, the core layout picture and its script |
