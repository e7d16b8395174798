# Behavioural model

`model/wakeref.va` is a Verilog-A model of the macro with the same pins and pin order as the subcircuit `wakeref` (VREF, PD, TRIM4 to TRIM0, VDD, GND). It is built with OpenVAF and loaded into ngspice with `pre_osdi`. You use it where a transistor run is too long, for example in a system simulation or in the long records below. The model is used with the card that `make model` fits at a corner (`build/model/wakeref_tt.mod` at typical). The defaults written in `model/wakeref.va` are not a fit. They leave the copy ratio at 1 with no temperature or supply terms, so the model does not move with the supply, and r3 is that of the schematic ladder.

The model computes VREF from the core's own equations. Each branch carries a PTAT current ΔVBE/R1, forced by the amplifier across R1, plus a CTAT current VBE/R2. The output copy MO scales the branch current into R3, and the code sets the ladder's tap:

```
I_E     = (ΔVBE(T) + vos) / R1(T)
VBE     = vg0 − (vg0 − vbe0)·T/Tnom − xti·VT·ln(T/Tnom) + nf·VT·ln(I_E/i0)
I_BR    = I_E + VBE / R2(T)
VREF    = ratio(T, VDD) · I_BR · R3(T) · (tap16 + tapstep·(code − 16))
```

ΔVBE, R1, R2, R3 and the copy ratio are quadratic in T − Tnom, and the copy ratio carries the macro's line sensitivity as a quadratic term in VDD − vnom. The code is read from the trim pins with a smooth threshold at VDD/2.

The wake-up is continuous in time, because OpenVAF has no event functions. PD and a supply-good term (VDD above `vddon`) give an enable. A first-order internal state with the time constant tdelay/ln 2 follows the enable, and the core is released smoothly when that state passes one half, which sets the start-up delay. The target then settles through one internal pole (`tau`) and the tap resistance `rout` into the load. With PD high the output is pulled to GND through `rout`, and the supply draws `ipd`; when enabled it draws `iq`.

## Parameters

Every parameter but `vddon` and `vos` is fitted at one corner from transistor runs that the model bench makes itself, at the same corner and through the same netlists as the sign-off run (the amplifier and the pnp array as their extraction, the other blocks as schematic).

| Parameters | Meaning | Fitted from |
|---|---|---|
| vg0, vbe0, xti | VBE of Q1 at i0 = 2 uA over temperature | `qarray` with 2 uA forced into each emitter node, −7.5 to 112.5 C |
| nf | emission coefficient | `qarray` at 2 uA and 4 uA |
| dvbe0, dvbe1, dvbe2 | ΔVBE of Q1 against the eight Q2 units at equal currents | `qarray` at 2 uA, over temperature |
| r1, r2 with tc1, tc2 | R1 and one R2 string | `bgres` with its nodes held at 0.65 V and 0.596 V (the body has no measurable voltage coefficient) |
| r3 with tc1, tc2 | total resistance of the ladder | `ladder` at code 16 with 4.6 uA into TOP |
| tap16, tapstep | tap ratio at code 16 and its step | `ladder` at every code, 27 C |
| ratio with tc1, tc2 | output copy, the two MO units against the two MA units | `mirror` with node A held at the model's VBE and sunk by the model's branch current, G servoed, TOP into the ladder |
| ratiov1, ratiov2 | line sensitivity of VREF | whole macro, supply stepped slowly to 1.98 V, 1.62 V and 1.80 V after the wake-up |
| tdelay, tau, iq, ipd | start-up delay, loop pole, supply current | whole macro, wake-up from PD as in `bench/wake.sp` |
| rout | tap resistance | tap16 · r3 |
| vos | amplifier input offset, B against A | zero when fitted; the long records draw it |
| vddon | supply at which the core is enabled | not fitted, 1.2 V |

The fit temperatures lie between the comparison temperatures, so the comparison uses no point that the fit saw.

## Model against transistors

The model bench (`python3 -m wakeref.bench model`, the bench `model` of `signoff/wakeref.toml`) fits the parameters, compiles the model into its run folder, sets the code at 27 C on the transistors with the trim procedure, sweeps the transistors from 0 to 110 C at that code, runs the compiled model at the same code and temperatures, and prints `track_mv`, the largest difference. It also prints the wake-up time of the transistors and of the model. The fitted model card is left in the run folder as `wakeref_model.mod`.

You run it at one corner with

```
make model CORNER=tt
```

which runs the bench through `signoff sim` and copies the card to `build/model/wakeref_tt.mod`. A run takes about 1.5 minutes on one core.

The specification's row `model_track` holds the model to 1 mV of the transistors at typical. The figures below are from `make model` at each corner on revision ee7f4b1, with every block extracted, as in the sign-off run:

| Corner | Code | Largest difference | At | Wake-up, transistors | Wake-up, model |
|---|---|---|---|---|---|
| tt | 14 | 0.242 mV | 110 C | 1.98 us | 1.72 us |
| ss | 12 | 0.162 mV | 110 C | 2.64 us | 2.13 us |
| ff | 16 | 0.324 mV | 110 C | 1.63 us | 1.39 us |

When the mirror units were cascoded, the model bench first failed at tt: the mirror run's temperature sweep jumped at 112.5 C to a solution with G near −58 kV and node A at −28 V, so the check that node A sits at the model's VBE refused the run. The servo on G is now bounded between GND and VDD, and the sweep holds node A at the model's VBE at every point. The mirror run feeds IB into the amplifier's bias diode, because the cascodes' replica copies its units. With IB held at a fixed 0.6 V instead, the replica's current was wrong over temperature and node A left the model's VBE, so the bench refused the run.

The model reads low at 110 C. Leakage into the core nodes and the start-up pair's residual current, which grow fastest there, are not in the model. The model's wake-up is 13 to 19 % faster than the transistors' to the 3 mV band, because a delayed two-pole settling does not follow the slow end of the transistors' approach, which now includes the replica bringing VCAS to its level.

## Long records

The long records run the typical model card. You make them with

```
make records
```

which runs `make model CORNER=tt` first if `build/model/wakeref_tt.mod` is missing and then `python3 -m wakeref.records build/model/wakeref_tt.mod`. It needs the sign-off run's `build/signoff/wakeref/spec/values.csv`, from which it reads the untrimmed sigma of the 30 mismatch samples (row untrimmed_sigma). It takes about 5 s and writes the two plots in `doc/model/`.

### Trim over temperature, 1,000 draws

The spread is taken from the 30-sample transistor run: the amplifier offset `vos` is drawn (seed 20261225) with the sigma that gives the untrimmed sigma of that run at 27 C. The draws carry only the amplifier's offset. An offset moves the PTAT share of VREF, and a trim of the ladder's ratio cannot remove it over temperature, while a spread of gain (R3, the output copy, the tap) is removed by the trim. A part's own mismatch of the pnp pair, of R2 against R1 and of the mirror's copies into A and B also tilts its trimmed curve, and the trim removes no tilt, so the TC figures below bound these draws and not parts, whose trimmed TC spreads further. Each draw is measured at code 16 at 27 C, trimmed with `wakeref.trim`, and swept from 0 to 110 C in 1 C steps at its code.

A draw whose untrimmed VREF lies beyond the reach of the codes is counted and left out of the trimmed record, as a loss of yield. Results with the card of the typical `make model` run above and the untrimmed sigma of 12.92 mV of the sign-off run of revision ee7f4b1:

| Figure | Value |
|---|---|
| Offset sigma drawn | 2.463 mV (2.449 mV asked) |
| Untrimmed sigma of the draws | 13.00 mV |
| Draws beyond the reach of the codes | 2 of 1,000 |
| Codes used | 0 to 30 |
| Error after trim at 27 C | −1.33 mV worst, 0.77 mV sigma |
| TC after trim, box method, offset-only draws | median 19.2 ppm/C, 99th percentile 22.7 ppm/C, worst 24.2 ppm/C |
| Draws above 35 ppm/C (stretch) or 70 ppm/C (limit) | none |

The two draws out of reach lie more than 3 sigma from the mean, and the trim window of about −42 to +39 mV at code 16 holds the rest. The spread is mostly the amplifier's offset, which the chopped mode of later work is to shrink.

![Trimmed TC and error after trim of 1,000 draws](model/trim_population.png)

### Supply and code at three temperatures

At code 16, VREF moves by 0.67 mV/V over 1.62 to 1.98 V at 0, 27 and 110 C, the line term fitted at 27 C (the model holds it the same at every temperature). The transistors' DC rejection is lower at some corners (59.8 dB at ss in the sign-off run of revision ee7f4b1, 54.4 dB at fs transistors, low passives, 110 C and 1.62 V in the crossings record of revision 77729e5, about 1.0 and 1.9 mV/V), so the model reads optimistic there. The code steps are 2.614 to 2.618 mV, and the range about code 16 is −41.8 mV to +39.2 mV at 0 and 110 C and −41.9 mV to +39.3 mV at 27 C.

![VREF over supply and over code at 0, 27 and 110 C](model/supply_code.png)

No record failed.
