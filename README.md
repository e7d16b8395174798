# wakeref

wakeref is a sub-1 V bandgap voltage reference hard macro in SKY130 with power-down and a defined wake-up. It delivers 0.600 V, trimmed at 27 C, to the clock and regulator blocks of a processor die, from a 1.62 V to 1.98 V supply over 0 C to 110 C. The core is a Banba current-mode bandgap: a two-stage Miller amplifier forces the emitter of one pnp (node A) and the top of R1 above eight pnps (node B) to the same voltage, so each branch carries a PTAT current ΔVBE/R1 plus a CTAT current VBE/R2. A half-size copy of the branch current flows into the trim ladder R3, and a 5-bit tap of it is VREF.

```
 VDD ──┬──────────┬──────────┬─────────────┬──────────────┐
     MA (2)     MB (2)     MO (1)       MPROBE (1)      bias resistor ── VBP
       │          │          │             │               (amplifier tail, second-stage load,
       A          B         TOP          PROBE              start-up pair)
   Q1 ∥ R2a   R1 ─ Q2(x8)   R3 ladder    R2 replica
       │      ∥ R2b          │ 32 taps      │
       └─ in- ─ OTA ─ in+ ───┘ TG tree ── VREF ── 2 pF      start-up pair: steers current into A
                  │               ▲                        while PROBE is below A
                  └──► G      TRIM[4:0]                   PD: G to VDD, bias cut, VREF to GND
```

Every mirror device on G is a degenerated pfet_01v8_lvt. The amplifier and the start-up are biased from a resistor, so they work while the core carries no current. The start-up is a small differential pair that compares node A with the probe current across a replica of R2. While the core is in its zero-current or dead-zone state it steers its tail current into node A, which the amplifier reads as a request for more current. Near the operating point the pair is fully off, so no switch is released and nothing disturbs the loop.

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

The table is `build/signoff/wakeref/spec/table.md` of `signoff run signoff/wakeref.toml` on the schematic netlists with estimated wire loads, at the three corners of the specification (tt 1.8 V 27 C, ss 1.62 V 0 C with high resistors, ff 1.98 V 110 C with low resistors). No layout is drawn yet, so no figure is from an extracted netlist.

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

What is not built yet stands in `signoff/pending`: the Verilog-A model and its row, the drawn and extracted core, the planted faults and the datasheet. Until then the sign-off ends in SIGNOFF OPEN.

## Use

You need the SKY130 kit under `$PDK_ROOT`, ngspice 45, GNU make and the sign-off tool `signoff`, which judges every row of the specification. Only a last line of `SIGNOFF PASS` from `signoff run signoff/wakeref.toml` is signed off.

On a fresh machine, set up and run the main job, the trim of one corner and mismatch seed:

```
python3 -m pip install -r requirements.txt && make size && make trim CORNER=tt SEED=7
make test
```

The test command of the project, which `.ci/run` runs after installing what it needs, is:

```
make size && python3 -m pytest -q tests && signoff run signoff/wakeref.toml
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

`make layout`, `make model` and `make datasheet` are not built yet.

## Layout of the project

| Path | Contents |
|---|---|
| `netlist/` | one block a file, `sizes.spice` (generated by `wakeref/sizing.py`), `ladder.spice` (generated by `netlist/gen_ladder.py`), the top `wakeref.spice` |
| `bench/` | ngspice decks |
| `wakeref/` | sizing, gm/ID tables, trim procedure, settling, box-method and loop measurements, command benches |
| `signoff/` | the sign-off configuration, the copied limits, `pending` |
| `tests/`, `tests/cases/` | pytest, own inputs |
| `doc/` | design review table, design notes, ladder notes |
