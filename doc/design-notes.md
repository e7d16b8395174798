# Design notes

These notes record the design failures met while the macro was built, each with its cause and fix. The runs were transient runs of the whole macro at tt unless a corner is named.

## Start-up oscillated with a kick on G

The first start-up pulled G to ground through an NMOS while a comparator saw node A above the probe voltage. The macro started, then fell into a relaxation oscillation of about 3 MHz between a large current and the dead zone. The kick released near 70 % of the final current, the amplifier then slewed G well past the operating point because its second stage was cut off, and the current dropped below the release point, so the kick fired again. A current-limited kick, a larger Miller capacitor and a degenerated input pair each left the oscillation in place. A small-signal look at the core showed why: below about 70 % of the final current, the difference of the impedances at nodes B and A has a right-half-plane zero near 1 MHz, because node A is then a high impedance, so the loop is not stable there.

The first fix replaced the kick by a steering pair that sent its tail current into node A while the probe voltage was below A. It started cleanly, but a current source into A is not the NMOS pull-down kick of the specification, and the next note replaces it.

## Start-up rebuilt as an NMOS kick

The start-up is again an NMOS pull-down that the PMOS probe releases. A switch on G that the probe voltage turned off (an NMOS inverter on PROBE driving a 1/1 um pull-down) was tried first and repeated the old failure at ss: the switch released near 45 % of the final current, the amplifier drove G from 0.19 V to 0.97 V and back, and VREF hung between 0.33 V and 0.36 V for the whole 35 us run.

The landed start-up keeps the comparison of node A with the probe replica and mirrors the pair's current into two NMOS sinks. One sinks 15 times the pair current from G, which breaks the zero-current state because it is three times the second-stage pull-up at zero core current. The other sinks twice the pair current from node B, which the amplifier reads as a request for more current while the pnps are still off. Both fade together as PROBE passes A, so the amplifier is already pulling G down when the kick goes, and nothing switches. Wake-up from PD settles in 4.6 to 6.9 us at the three corners, and in at most 7.2 us over 30 mismatch samples at ss and ff (CI run of the README, extracted core).

## Start-up sinks leaked at the operating point

At the operating point PROBE sits 280 mV above node A at ss, yet the pair still passed 4.6 nA into the sink diode, because the side of the pair that takes the tail is in moderate inversion. The sinks then drew 10 nA from node B and 99 nA from G. The 10 nA on node B is an input offset of about 0.4 mV, so VREF moved by 2.4 mV, and because the leakage follows the supply, DC supply rejection at ss fell from 62.8 dB to 51.5 dB. A long NMOS (0.42/8 um) on the bias line of the core share now bleeds the diode node. It draws up to about 100 nA at full core current, which holds the diode node below 5 mV and leaves the sinks at picoamperes, and it is off at zero core current, so the kick still starts from ground.

## Amplifier tail fed from G latched at zero current

The plan fed the amplifier tail from a PMOS on G. When G rose, the tail current fell, the first stage could no longer hold its output up, the second stage turned off and its load pulled G to VDD. A 200 ns, 6 uA pull-down of G from the operating point was enough to latch the macro at zero current. The tail, the second-stage load and the start-up pair are now biased from a resistor through a pfet_01v8_lvt diode, so the amplifier works whatever the core current is. The lvt diode keeps the bias within 0.64 to 1.5 times its typical value over the corners, against 0.5 to 1.9 times with a regular diode. Most of the bias now comes from a core unit again (see the PSRR note), but the resistor floor keeps the amplifier running when G is high, and the start-up kicks whenever the core current is low.

## PSRR at 10 kHz

The first paragraph records the first cut, and the two after it give the fix.

With a 1.2 pF Miller capacitor the loop crossed at 0.9 MHz and PSRR at 10 kHz was 35.6 dB at tt. Without the loop a supply step moves VREF about twice as far (the mirror's VSG moves with VDD while the amplifier holds G), so PSRR at 10 kHz is the loop gain there less about 6 dB. The capacitor is now 0.30 pF and the bias diode is lvt, which raised the ss bias. The row is met with 0.2 dB to spare at ss (40.2 dB in the sign-off run of the README), which is the first margin to recover. Shorter mirror units and a larger Rz (next note) left it where it was: the row follows the amplifier's gain at 10 kHz, which is gm of the input pair over Cc, and the pair's tail current at ss is 3.2 uA against 4.9 uA at tt, because the bias resistor sees the lowest supply, the highest resistance and the highest VSG there. A 0.22 pF capacitor gained 1.1 dB at ss but cut the ff phase margin to 50 degrees.

The bias is now a resistor floor of 0.3 uA plus 1.5 uA mirrored from one core unit (netlist `otabias.spice`). The core current moves only with the resistor corner, and its weak-inversion pair then has nearly the same gm at every corner, so the tail is 5.2 uA at ss, 6.6 uA at tt and 8.5 uA at ff, against 3.2 uA and 4.9 uA at ss and tt before. The floor keeps the amplifier running at zero core current, which the start-up needs.

That alone gained 1 dB at ss. Splitting the supply between blocks showed why: at 10 kHz the ladder alone gave 45.7 dB at ss, as much as the loop-limited term of the mirror (44.2 dB). The ripple reaches the taps through the junctions of the PMOS switches on their VDD well and through the gates on the bit-line complements, which the inverters drive from VDD, into a tap resistance of up to 300 kohm. The tree carries no DC current, so the switches were narrowed from 3 um to 1 um, which moved the ladder's term to 54.9 dB. PSRR at 10 kHz is now 46.3 dB at ss, 48.2 dB at tt and 48.8 dB at ff on the schematic (`signoff sim signoff/wakeref.toml psrr`), with phase margin of 70.6 to 81.7 degrees and gain margin of at least 6.3 dB (`make poles`). Cc was then raised from 0.30 pF to 0.34 pF for gain margin (design review, finding 15), and the CI run of the README gives 45.3 dB at ss, 47.3 dB at tt and 48.0 dB at ff on the extracted core.

## Gain margin of the loop

The loop met its phase-margin row from the first cut (58.7 degrees at ff), but the pole and zero table showed that the phase fell from −121 degrees at the crossover to −180 degrees within a factor of 1.6 in frequency, where the return ratio was only 3.4 dB below unity at ff (4.6 dB at tt). The closed loop had a pole pair near 5.5 MHz with a Q of 2.6 at ff. The cause is the source degeneration of the mirror: by hand estimate the gate capacitance of each 6 um by 6 um unit (about 0.2 pF) bypasses its 110 kohm source resistor above about 7 MHz, so the mirror's transconductance rises towards 1 + gm R = 2.6 times its low-frequency value just above the crossover, and the magnitude of the return ratio flattens there while the poles of nodes A and B go on taking phase. A second stage of twice the current changed the margin by at most 0.3 dB, which ruled out the pole at G as the cause.

The fix shortens the mirror units to 3 um at the same W/L, which quarters their gate capacitance and moves the bypass well above the crossover, and raises Rz from 2/gm6 to 3/gm6, which moves the Miller zero down to about 16 MHz in the left half-plane. The gain margin was then 6.2 to 9.7 dB and the phase margin 69 to 80 degrees, the worst closed-loop pair had a Q of 0.95 (ff), and the supply rejection is unchanged (`make poles` and the sign-off run of the README). The shorter units have more output conductance: PSRR at DC fell from 56.7 to 55.4 dB at ff, and the trimmed temperature curve tilted, which the next note corrects.

## Temperature coefficient

With R2/R1 = 10 the trimmed VREF fell 9.3 mV from 0 C to 110 C (141 ppm/C). The ratio was raised to 10.96, and R1 and R2 were scaled so that the untrimmed VREF stays near 604 mV; the box-method figure was then 17 to 21 ppm/C at the three corners. With the 3 um mirror units the curve peaked at 45 C and the figure rose to 25 ppm/C at tt, most likely because the output copy MO sits at a different drain voltage from MA and MB, so its copy error, larger with the shorter units, moves with temperature; no run has separated that cause. The ratio was then raised to 11.04, with the PTAT current at 2.097 uA so that the untrimmed VREF stayed at 604.1 mV at tt, which gave 18.8 to 21.9 ppm/C (sign-off run of the README).

The cascodes of the next note hold MO at the drain voltage of MA and MB, and the ratio went back to 10.90, with the PTAT current at 2.084 uA for the same 604.1 mV. The trimmed curve at tt is then symmetric (597.91 mV at 0 C, 597.95 mV at 110 C), and the box-method figure is 19.1 to 20.2 ppm/C at the three corners (`signoff sim signoff/wakeref.toml tc --corner C`) and 19.6 to 20.5 ppm/C at the crossings.

## PSRR at DC at 110 C and 1.62 V

The stretch bar of 55 dB at DC was met at the three corners but missed at the three crossings at 110 C and 1.62 V (48.3 dB at ff_hot_low, 50.7 dB at ss_low_rc, 50.9 dB at ff_high_rc). There MO, which feeds the ladder at TOP, had 0.1 V less across it than MA and MB, which feed A and B, and sat close enough to its knee that its current rose 505 ppm for a 0.1 V supply step against 200 ppm for MA. The loop corrects the current of MA and MB only, so the difference went straight to VREF.

Every unit of MA, MB and MO now drives its node through a pfet_01v8 cascode (16 um by 0.5 um) with its gate on GND (later on PDBUF, which is ground while the macro runs) and its well on its source. In weak inversion its VSG (0.76 to 1.02 V over the crossings) sets the drain of each unit, so all five units see the same drain voltage. MO then follows MA to within 52 ppm for the same step, and PSRR at DC is 56.0 dB at ff_hot_low, 59.8 dB at ss_low_rc and 57.4 dB at ff_high_rc (`python3 -m wakeref.crossings`). The remaining error at ff_hot_low is the amplifier's input offset, which moves by −20 uV for the step (`bench/mirror_step.sp`), so any further gain must come from the amplifier. The cascodes take 1.3 to 1.8 degrees of phase margin and lower PSRR at DC at tt from 72.3 to 64.6 dB. The crossings record gives the figures of every crossing and the headroom of each device.

## Power-down leakage

Before the changes for the margins at every crossing (later notes), the power-down current was highest with ff transistors at 110 C and 1.98 V among the corners and crossings then run, where it was 60.8 nA against the 200 nA limit (`CORNER=ff python3 -m wakeref.bench deck bench/pd_paths.sp`). In power-down G and VBP are pulled to VDD, so every lvt PMOS on them sits at zero gate drive and leaks about 1 nA per micrometre of width. The paths were:

| Path | Current |
|---|---|
| Amplifier tail MP11, through the input pair into X, which MND1 holds at ground | 29.3 nA |
| Six mirror units (MA1, MA2, MB1, MB2, MO, MPROBE) into A, B, TOP and PROBE | 17.9 nA |
| Start-up tail MC0, through the pair and the clamped sink diode | 6.5 nA |
| Core-share unit MT into the otabias diode | 3.0 nA |
| Pull-up MPD2 of VBP, sunk by the otabias mirror, which copies MT's leakage | 2.5 nA |
| Ladder switch junctions on the VDD well and the bit inverters | 1.1 nA |
| Pull-up MPD of G, sunk by the start-up sink on G and the second stage | 0.3 nA |
| Other devices | 0.1 nA |

The crossings record, in its section on power-down leakage, gives the same split by device.

## Wake-up within 4 us

The wake-up from PD took 7.70 us at its slowest crossing, ff transistors with high passives at 0 C and 1.62 V. The waveforms of that case showed two halves of about 4 us each. For the first 4 us the core was off: VBP fell through the 4 Mohm floor, and the kick then pulled G down at only 0.2 V/us, because at zero core current its sink is a multiple of the floor current and fights the second-stage pull-up MP7, which is the same multiple. For the second half the core was on and VREF settled through the tap resistance into 2 pF with a time constant of 0.72 us.

The tap's time constant is VREF over the output current, whatever the string, so it was halved by a second MO unit into a string of half the resistance. The two half units MPROBE and MT pay for that unit's current. The start-up was made fast by three changes. A 0.8 pF MIM capacitor from PDBUF, a buffered copy of PD that falls only after PDB has released VBP, drops VBP by about 0.5 V as PD falls, so the bias is on at once. The comparator pair is regular-Vt, so that its common source sits high enough above the kick diode for the kick to work at every corner (next note). The kick mirror is 1 um long, which quarters the gate load on K. A sink on VBP driven from K (MK4) holds the bias up while the kick lasts.

With these, the core is up about 1 us after PD falls at ss, and the wake-up is 2.0 us at tt, 2.8 us at ss, 1.7 us at ff and at most 3.1 us at the crossings (the crossings record), with no overshoot. The same run took 7.70 us before.

## Start-up stalled with fast pfets and slow nfets at 0 C

Halving the comparator tail MC0 to save current left the macro at zero current at fs transistors with low passives, 0 C and 1.62 V (the kit's fs section has slow nfets and fast pfets). With both inputs at ground, the lvt pair's common source CT sits one lvt VSG above ground, 0.35 V at that corner, while the kick diode MK1 needs 0.67 V. MC2 was therefore in triode and passed almost nothing into K. The pair is now regular-Vt (CT near 0.98 V at that corner), and the tail is back at half the bias branch. At the operating point the regular-Vt pair leaves CT near VDD, so MC0 runs in triode and draws 0.7 uA instead of 1.1 uA.

## Gain margin

The plan expected narrow degeneration units to raise the gain margin, because their own capacitance would bypass them less. Units of 0.69 um instead of 1 um lowered it instead (7.72 to 7.57 dB at tt, 6.69 to 6.62 dB at ff, schematic). The kit lumps the body capacitance at the ends of a unit, about 18 fF at the source of each 110 kohm unit, which puts the bypass near 80 MHz, far above the phase crossing near 9 MHz. Splitting the return ratio into the amplifier and the core showed the two causes at 9 MHz: the amplifier had 35 degrees of lag beyond its dominant pole, which a hand estimate puts on a pole of Rz against the gate of MN6 near 12 MHz, and node B lagged node A by about 20 degrees, so that their difference lagged by 34 degrees.

The fix has four parts: MN6 at 3 um instead of 4 um, which lowers the gate load on X, Cc of 0.5 pF instead of 0.34 pF, 0.4 pF on node A, which rolls off A above the crossover so that the difference of B and A lags less, and Rz at 2.15/gm6 instead of 3/gm6. A scan of the loop over every process, passive corner and end of the temperature and supply ranges found the lowest gain margin at 0 C and 1.98 V with low resistors, where the bias, and with it the crossover, is highest. Rz at 3/gm6 gave 9.4 dB there, and 2.15/gm6, near the optimum and still above 1/gm6, gives 9.96 dB (the crossings record, `--ends`). The extracted core gives 11.7, 12.7 and 10.8 dB at tt, ss and ff (`make poles` and the sign-off run of revision 6c20ab0).

The capacitor on node A slows the start-up, because in the dead zone node A then lags the probe replica and the kick releases earlier. At 0.6 pF and with the first, weaker kick the wake-up at ff transistors, high passives and 0 C grew from 3.0 to 5.6 us. It is held at 0.4 pF.

## Systematic offset of a short second stage

With MN6 at 2 um against a 4 um load, the amplifier's offset V(A) − V(B) was 227 uV at tt and 27 C but 666 uV at fs, 110 C and 1.98 V. MN6's drain is G, which lies between 0.4 V and 1.1 V over the corners, while MN4's drain is X, so their currents part with channel-length modulation. VREF then fell 2 mV more at 110 C at fs than at the other crossings, where TC was 37 to 41 ppm/C against 30 to 36 ppm/C elsewhere (before R2/R1 was centred again, below). A 2 um load would have matched MN6, but it raised the untrimmed sigma from 10.1 to 14.0 mV against the 4 um load. The load and MN6 are now both 3 um long, which keeps the offset under 61 uV at those points and the untrimmed sigma near 11 mV (both from hand-run transients of 30 seeds at tt).

## Amplifier input pair at fast pfets and 110 C

At fs, 110 C and 1.98 V the loop gain was 47.8 dB, 12 dB below every other crossing, PSRR at DC 45.9 dB and TC 30.0 ppm/C. There the lvt pair's VSG is only 0.22 V, so its common source S (0.77 V) sat 0.15 V above X, which the regular-Vt load held at 0.62 V with slow nfets. The pair was at the edge of saturation. The load and MN6 are now lvt, which brings X to 0.52 V, and the crossing gives 58.3 dB of loop gain, 59.9 dB at DC and 20.5 ppm/C.

## Tail headroom with slow pfets at 0 C

At sf, 0 C and 1.62 V the tail had 0.21 V across it, because the slow lvt pair needs 0.67 V of VSG there. PSRR at DC was 53.3 dB with an 8 um tail switch. The tail is 4 um long, which doubles its output resistance, and its power-down switch is 40 um wide, which by hand estimate cuts its drop from about 35 mV to under 10 mV. The crossing now gives 55.2 dB.

## A supply header for power-down

The first cut of the power-down fix hung the sources of every lvt branch from VDDA, cut from VDD by one regular-Vt header. It left 53 nA at fs, 110 C and 1.98 V. In PD the pull-ups hold G and VBP at VDD, and MP7 and MP12, whose drains are G and VBP, then conducted from VDD into the cut rail (34.8 nA and 17.0 nA). By hand estimate, a header drop of 10 mV would also have shifted the bias mirror by about 12 % against any device on VDD. The cascodes of MA, MB and MO now have their gates on PDBUF, ground when active and VDD in PD, and the amplifier tail and the comparator tail each have a regular-Vt switch in their drain, where its drop leaves the mirror ratio alone. PDBUF is driven by a 4 um NMOS, because with the first 0.5 um driver it was no AC ground: the cascode gates and the kick capacitor then coupled the mirror to VBP and cost 0.2 to 0.4 dB of gain margin.

## Temperature coefficient after the ladder change

The 2.85 um ladder units have a smaller head share (20.2 % against 26.3 %), so R3's tempco rose by about 30 ppm/C against the core resistors, and the trimmed curve tilted up with temperature (30.6 to 40.8 ppm/C). R2/R1 went from 10.90 to 10.70 and the PTAT current to 2.062 uA, which centres the untrimmed VREF at 604 mV at tt and gives 18.6 to 23.2 ppm/C at the crossings.

## Power-down current at fs, 110 C and 1.98 V

This note describes the design before the units got their own switches (next notes). The kit's fs section has fast pfets, whose lvt devices leak about three times as much as at ff. Before the change the macro drew 176.9 nA there, 89.7 nA of it through the amplifier tail and 68 nA through the six mirror units. It then drew 21.8 nA (`CORNER=fs RES=low CAP=low TEMP=110 VDD=1.98 python3 -m wakeref.bench deck bench/pd_paths.sp`):

| Path | Current |
|---|---|
| Half units MPROBE and MT, into PROBE and into the otabias diode | 10.9 nA |
| Pull-up MPD2 of VBP, sunk by the otabias mirror MB2, which copies MT's leakage | 9.3 nA |
| Ladder switch junctions and bit inverters | 1.0 nA |
| Six cascoded mirror units, cut by their cascodes | 0.3 nA |
| Second stage MN6 and the kick sink MK3, from G through MPD | 0.1 nA |
| Tails MP11 and MC0, cut by their switches | under 0.01 nA |

The same deck gave 8.9 nA at ff, 110 C and 1.98 V.

## PSRR with mismatch at 0 C and 1.62 V

The psrr rows run at the nominal corners, where PSRR at 10 kHz is at least 45.4 dB. With mismatch at 0 C and 1.62 V it falls much further: over 30 samples the worst is 34.7 dB at sf transistors with low passives (four samples under 40 dB) and 40.9 dB at the ss corner (three under 43 dB), both from seed 15. The landed design before the changes of the margins was no better there (33.7 dB). The mirror units have only about 40 mV above VDSAT at that point, because the slow regular-Vt cascode needs 1.07 V of VSG with its gate on ground. A supply step then lands on the units' VSD, and their mismatched output conductance moves MO against MA and MB (1,705 and 1,816 ppm for a 0.1 V step with seed 15, `bench/mirror_step.sp`).

Four attempts were made, each with the same 30 seeds (`bench/psrr.sp` at `CORNER=sf RES=low CAP=low TEMP=0 VDD=1.62` and `SEED=1` to `30`):

| Attempt | Worst PSRR at 10 kHz | Gain margin at ss, low passives, 0 C, 1.98 V |
|---|---|---|
| Design | 34.7 dB | 10.0 dB |
| Cascodes 32 um wide, for a lower VSG | 38.2 dB | 9.5 dB |
| Degeneration of 0.22 V instead of 0.25 V | 36.8 dB | 9.3 dB |
| Mirror units 4.4 um wide, for a lower VDSAT | 39.6 dB | 8.9 dB |
| Cascodes of 32 um and degeneration of 0.22 V | 40.0 dB | 8.8 dB |

Each raised the mirror's transconductance or its load on G and took the gain margin under 10 dB, and none brought every sample above 40 dB, so none was kept. A cascode gate that tracks node A was considered next and dropped, because it leaves the whole supply step on each unit's VSD. The cascode bias of the next note closes the item.

## Cascode bias from a replica

A regular-Vt cascode with its gate at or above ground cannot give the units more than about 0.3 V of VSD at sf, 0 C and 1.62 V, because it needs about 1.04 V of VSG there. The cascodes of MA, MB, MO and MPROBE are now pfet_01v8_lvt, 32 um by 1 um, in weak inversion, and their common gate VCAS comes from a replica. The replica is a seventh of a unit (two 0.84/3 um lvt devices in series with their gates on VCAS) over eight degeneration units, with an lvt cascode diode of a seventh of a cascode, and it is fed by a sink of two unit NMOS devices on the IB line. VCAS therefore sits one unit VSG below the degenerated source, plus the drop of the eighth resistor (about 36 mV), and each unit's VSD is its VSG less the cascode's VSG plus that drop. The units keep their VSD when VDD moves, so a supply step no longer reaches their currents through their output conductance.

An lvt cascode leaks several nA with fast pfets at 110 C, so it cannot be the power-down cut. Each unit, MPROBE, MT and the replica hang from VDD through a regular-Vt switch on PDBUF (16/0.5 um for a full unit, scaled with the unit), and VCAS rests at ground in power-down, so the cascodes conduct as soon as PD falls. The power-down current at fs, 110 C and 1.98 V fell from 21.8 nA to 2.85 nA (`bench/pd_paths.sp`): 0.58 nA in the mirror, 1.23 nA in the amplifier (its VBP pull-up into the bias mirror and G's pull-up into MN6), 0.99 nA in the ladder and 0.05 nA in the start-up. The IB line still comes from MT without a cascode, because at start-up it is the first current that the kick produces, and the replica's sink needs it to pull VCAS down (see the note on a cascoded MT below).

Headroom of the output unit MO, the unit MA, their cascodes and the replica, at the operating point (`bench/mirror_step.sp` through `python3 -m wakeref.bench deck` with `CORNER`, `RES`, `CAP`, `TEMP` and `VDD` set):

| Point | VCAS | MA VSD (VDSAT) | MO VSD | MA cascode VSD | MO cascode VSD | Replica VSD (VDSAT) |
|---|---|---|---|---|---|---|
| sf, high passives, 0 C, 1.62 V | 0.362 V | 0.367 V (0.221 V) | 0.369 V | 0.256 V | 0.358 V | 0.350 V (0.232 V) |
| sf, low passives, 0 C, 1.62 V | 0.322 V | 0.389 V (0.251 V) | 0.392 V | 0.234 V | 0.331 V | 0.374 V (0.262 V) |
| fs, low passives, 0 C, 1.62 V | 0.564 V | 0.432 V (0.303 V) | 0.435 V | 0.188 V | 0.286 V | 0.408 V (0.324 V) |
| fs, low passives, 110 C, 1.98 V | 1.049 V | 0.519 V (0.366 V) | 0.517 V | 0.658 V | 0.561 V | 0.473 V (0.397 V) |
| ff, low passives, 110 C, 1.62 V | 0.655 V | 0.487 V (0.349 V) | 0.484 V | 0.331 V | 0.240 V | 0.455 V (0.368 V) |

The cascode of MPROBE runs in triode at the operating point (18 to 30 mV across it when cold), because PROBE sits about 0.28 V above node A there. The probe's current matters only near the kick's release, where PROBE is near A and the cascode has 0.2 V or more.

## A capacitor from VCAS to VDD overshot the ramp

The first replica had a 0.5 pF MIM from VCAS to VDD, so that VCAS would follow a fast supply edge. On a 1 us ramp it lifted VCAS to 1.08 V before IB carried any current, and the sink of 0.3 uA then took about 3 us to bring VCAS down to 0.40 V. Until it did, the units had up to 80 mV less VSD, and with mismatch MO and MA parted so that VREF overshot its final value by 5.7 mV in sample 15 at ss on the schematic and by 23 mV on the extracted amplifier, against the 3 mV of the overshoot rows (9 of 60 samples over). Without the capacitor the replica charges VCAS slowly from ground and the sink holds it near its final value by the time the core is up, so there is no overshoot, and the supply step moves VREF by 2.5 to 3.4 mV as before, because the feedforward into D1 carries G and the replica follows the step within its time constant.

## Short lvt cascodes let the output copy drift over temperature

The first cut used lvt cascodes of 16/0.5 um. TC at fs transistors, low passives, 0 C and 1.62 V rose from 23.3 to 27.7 ppm/C, over the 25 ppm/C target. From 0 C to 110 C node A falls by 0.2 V while TOP stays near 0.65 V, so the cascodes of MA and MO see VDS that part by 0.2 V, and the drain-induced barrier lowering of a 0.5 um lvt device moves their VSG apart by about 12 mV. The units then see different VSD near their knee, and MO's copy of MA moved by 1,110 ppm over the range against 230 ppm with the old cascodes. Cascodes of 32/1 um cut the drift to about 500 ppm (23.9 ppm/C at that crossing). Longer cascodes (48/1.5 um) cut it to 330 ppm, but their capacitance on the units' drains took the gain margin at ss transistors, low passives, 0 C and 1.98 V from 10.4 to 9.5 dB (nominal, Cc of 0.5 pF), so 32/1 um was kept.

## Replica sink off by its length and its width

The first replica sink was one NMOS of 0.72/4 um against the IB diode of 1.26/2 um. The different lengths made its current 7 % high at fs, low passives and 0 C, which put VCAS about 55 mV low and left the MA cascode 0.14 V, and 82 mV in the worst of 30 mismatch samples. A sink of the minimum width at nearly the diode's length fixed the ratio but spread VCAS by 47 mV (one sigma over 30 samples). A sink of two stacked devices at twice the diode's length was 12 % low, so VCAS sat above G. Every device on the IB line is now the same 0.84/9.33 um unit: seven in the diode, nine in the amplifier's core share and two in the replica sink, which copies 2/7 of MT with a spread of VCAS of 14 to 15 mV.

## A ratio of widths on the IB line

With the diode as seven narrow units, the core share was at first one wide device of the same length (7.74 um) for 1.5 uA. It drew 2.18 uA instead, because the kit's narrow-width effect lowers the threshold of the wide device against the 0.84 um units, and the active current at tt rose from 30.6 to 35.0 uA. The core share is now nine units (1.47 uA).

## A cascoded MT stalled the start-up

A cascode on MT, with its gate on VCAS, raised PSRR at DC by about 0.6 dB over mismatch, but the 1 us ramp then took 9.4 to 18.9 us to start at three crossings, the supply step bench at ss with low passives, 110 C and 1.62 V failed to start, and the TC sweep at ss_cold_low stalled at 55 C. During a ramp the capacitor from VCAS to VDD lifts VCAS with the supply while IB still carries nothing, so the cascodes are held off and MT, now cascoded too, could no longer start the IB current that pulls VCAS down. MT has no cascode, so the kick on G drives IB at once.

## Supply step

On a step of 0.18 V in 1 us the units' VSG must follow VDD. The loop moved G too slowly for that, and VREF followed the step by 12 mV at tt and 17 mV at ff transistors with high passives, 110 C and 1.62 V, in the first cut with the lvt cascodes but without feedforward (`bench/supply_step.sp`). A MIM capacitor from VDD to D1, the diode node of the amplifier's mirror load, now injects the step's current into the mirror. MN4 draws the same current out of X, so the Miller integrator raises G at Cff/Cc times the rate of VDD. With Cff equal to Cc the step moves VREF by 2.3 to 3.4 mV at every crossing (the crossings record). A Cff of 0.6 Cc leaves about 8.8 mV at those points.

## Supply feedforward and the amplifier's bandwidth

The feedforward capacitor loads D1, and with Rz at 2.15/gm6 the amplifier's unity-gain frequency into the mirror gates fell to 11.3 MHz at ff on the schematic with Cc and Cff of 0.6 pF, and to 12.1 MHz with 0.55 pF, against the 12 MHz of the core's own row, which the extracted amplifier reads about 7 % lower. The gain margin over mismatch needed at least 0.55 pF of Cc. A larger Rz lifts both figures. At 3/gm6 (38 kohm) with Cc and Cff of 0.6 pF the unity-gain frequency is 13.9 MHz at ff on the schematic and the gain margin over 30 samples at ss transistors, low passives, 0 C and 1.98 V is 11.3 dB. At 3.5/gm6 the margin fell to 10.1 dB with the 32/1 um cascodes, and at 4.5/gm6 under 9 dB. After the larger amplifier pair of a later note, Cc and Cff are 0.7 pF and node A carries 0.6 pF: the unity-gain frequency at ff is 13.3 MHz on the schematic and 12.5 MHz on the extracted amplifier (sign-off run of revision 77729e5), and the gain margin over 30 samples at ss transistors, low passives, 0 C and 1.98 V is 10.9 dB.

## PSRR at DC with mismatch at the 1.62 V crossings

With the amplifier of the previous landing, PSRR at DC over 30 mismatch samples fell under the 50 dB target in a few samples at two crossings at 1.62 V: 47.9 dB at ff_hot_low (one sample) and 49.7 dB at sf_cold_low (two samples), while the ss and ff corners gave 53.4 dB and 59 dB. The nominal term is the amplifier's finite gain, since G must move with VDD and the input then moves by the step over the gain (about 17 uV for 0.1 V). Splitting the supply between blocks showed the mismatch terms on top: the units' different response to the small change of their VSD that the cascodes' drain-induced barrier lowering leaves, the amplifier's offset moving with its bias, and at 110 C the leakage of the ladder's transmission gates, whose wells sit on VDD. Attempts, each over the same 30 seeds at sf_cold_low (the seeds draw differently after any change in the number or order of instances, so the worst sample moves):

| Attempt | PSRR at DC, worst of 30 | Other effect | Kept |
|---|---|---|---|
| Switches 4 um to 16 um wide, whose drop moves with VDD | 49.2 to 51.6 dB | none | yes |
| Switches 32 um wide | 51.8 dB | none | no |
| MT cascoded | 49.8 dB (49.2 dB before) | start-up stalled | no |
| VCAS 36 mV lower (nine replica units) | 47.8 dB | none | no |
| Cascodes 48/1.5 um | 49.6 dB | gain margin 10.4 dB | no |
| Units at gm/ID 7.5 and 8.5 | 49.7 and 49.5 dB | gain margin 10.1 and 9.3 dB | no |
| Second-stage load MP7 twice as long (ff_hot_low, nominal) | 57.6 dB (58.0 dB before) | none | no |
| Amplifier with a 200 um2 pair and a wider load (next note) | 52.2 dB (52.5 dB at ff_hot_low) | none | yes |

The last row closes the item: every crossing now holds 50 dB at DC in every sample (the crossings record).

## An untrimmable sample after the draws moved

The replica and the switches added instances to the mirror, which is netlisted before the amplifier, so every mismatch sample drew new values for the amplifier's devices. Sample 26 then had an input offset of 6.0 mV at tt (2.7 mV from the pair, 3.3 mV of threshold difference in the NMOS load, which the load's higher gm/ID multiplies by 1.08), and its untrimmed VREF was 648.6 mV. The trim reaches 0.6 V only from V16 of 563 to 645 mV, so the trim bench asked for code −1 and the specification's trim_error row had no figure for that sample. It was 3.9 sigma from the mean of the other 29.

A 4 sigma sample among 30 can always appear after a change of the netlist, so the spread itself was narrowed. The input pair grew from 120 to 200 um2 a side, and the load from gm/ID 17.5 to 18.5 at the same 3 um length (13.4 um wide, the second stage with it), which lowers the load's share of the offset. The untrimmed sigma at tt is 12.1 mV over the 30 samples (schematic, `signoff sim signoff/wakeref.toml trim --samples 30 --schematic`), sample 26 reads +39 mV and takes code 1, and trim_error lies within −1.29 to +1.20 mV. The larger pair loads nodes A and B, which lowered the gain margin, so Cc and Cff went from 0.6 to 0.7 pF and the capacitor on node A from 0.4 to 0.6 pF. Three other cures were tried on sample 26 and not kept:

| Change | Sample 26 at TOP | Cost |
|---|---|---|
| Load and second stage at 4.5 um | −8 mV | gain margin 9.0 dB at ss, low passives, 0 C, 1.98 V |
| Load at 4.5 um, second stage left at 3 um | −8 mV | TC 32.9 ppm/C at fs_cold_low, from the systematic offset of unequal lengths |
| Source degeneration of the load (gm R of 0.5 and 1) | −7 and −9 mV | TC 36 and 115 ppm/C at fs_cold_low, because D1 rises and squeezes MP1 at 110 C. Degenerating MN6 as well cut the loop gain at fs, 110 C, 1.98 V to 54 and 48 dB |

## Resistors at the widths that Magic draws

Magic draws res_high_po only at the kit's widths (0.35, 0.69, 1.41, 2.85 and 5.73 um), and netgen matches only the width-named devices, so every resistor moved to one of those widths before its block was drawn. The core resistors and the mirror's degeneration went from 1 um to 0.69 um, one width for both so that their heads and tempco track. The degeneration is now four units of 57 um in each mirror unit, near the 58 um of an R2 unit, so that every core resistor has about one length. The amplifier's floor is 64 units of 0.35 um, and the probe's replica is 16 units of 0.35 um, the width with the least capacitance per ohm. The ladder kept 2.85 um. Its head is 115 ohm, 20 % of a 568.6 ohm segment. At 1.41 um the head would be 221 ohm (39 %), and at 0.69 um 409 ohm (72 %), both above a third of a segment.

Each resistor keeps its value, since the lengths come from the same formula. R2/R1 stays 10.70. The row figures moved as follows (signoff run of signoff/wakeref.toml at revision bcf1bbf against revision 77729e5, on the extracted amplifier and pnp array and the other blocks as schematic).

| Figure | 77729e5 | bcf1bbf |
|---|---|---|
| Gain margin, worst corner (dB) | 11.64 | 11.78 |
| Gain margin over 30 samples (dB) | 11.46 | 11.49 |
| Wake-up from PD, worst corner (us) | 2.68 | 2.69 |
| Wake-up over 30 samples (us) | 2.76 | 2.77 |
| Error after trim over 30 samples (mV) | -1.27 | -1.41 |
| Untrimmed sigma (mV) | 12.86 | 11.22 |
| Temperature coefficient, worst corner (ppm/C) | 18.9 | 19.8 |

The narrow degeneration did not lower the gain margin, because each unit is now a quarter of the length, so its end capacitance sits at a quarter of the resistance. The untrimmed sigma moved because the new units draw new mismatch samples, not because the spread of the design changed.

## Lengths from the wrong model card

The first move sized each unit from the contact and sheet figures in the kit's own card of each width-named device (`sky130_fd_pr__res_high_po_0p69.model.spice` and the others under libs.ref). Those figures differ from the library that the benches load, in which each width-named device is the generic res_high_po at its width. R1 came out 3.4 % low and each ladder unit 2.7 % high, so VREF at code 16 rose to 648 mV at tt, and the trim ran out of codes. The lengths now come from the generic formula, which is the device that is simulated.

## Gain margin with the drawn mirror

With the mirror drawn and extracted, the gain margin at ff fell from 11.8 dB to 10.4 dB, and to 10.19 dB in the worst of 30 mismatch samples, against the own target of 10 dB. Two parts of the mirror's wiring took it. Each cascode sits in its own n-well on its own source, and each well adds about 17 fF to ground at the cascode's source. Runs with only the well capacitors of the extracted mirror kept gave 10.0 dB. G carries 33 fF, 16 fF of it to VDD through the gate poly over the well, where the old estimate was 12 fF.

A larger Rz alone lowered the margin (10.34 dB at 3.6/gm6, 10.11 dB at 4.2/gm6), and a larger node-A capacitor of 0.8 to 1.0 pF added only 0.1 dB. Cc and CF went from 0.7 pF to 0.9 pF together, so the supply feedforward keeps its ratio to Cc, and Rz went from 38.1 kohm to 4/gm6 (48.0 kohm). The gain margin at ff is then 11.91 dB, and 11.47 dB in the worst of 30 samples, and the amplifier's unity-gain frequency into the mirror rises from 12.4 MHz to 16.1 MHz. Wake-up at ss (2.64 us), PSRR at 10 kHz at ss (53.7 dB) and the supply step (4.4 mV) stayed where they were (signoff sim of the loop, wake, psrr and supply_step benches with every block extracted).

## Layout failures of the blocks

- In `otabias` the GND riser on met3 was narrower than the via pads on it, and the pad stopped short of the pin pad, which left notches under the met3 spacing. The risers are now 0.6 um wide and cover the pads.
- In `startup` a met1 stub that tied the well of MCS to VDD between its source and drain strips broke the met1 spacing at 0.5 um length. The well now takes VDD on li from the ring of MC0.
- In `mirror` the diode tie of MRC left a 0.03 um met1 notch beside its gate bar. The drain-to-gate tie is drawn in one piece with the VCAS stub. Switch drains ran on met1 into the resistor pads' channel, so they now rise on met3.
- In `ladder` the end caps of met1 wires past the gate bars reached the diffusion strips. The gate stubs are drawn as rectangles flush with the bar. Contacts on all four sides of the resistor array's guard ring overlapped at its corners, so the array takes ring contacts on its left and right sides only.
- Magic extracts the ladder units at l = 3.74 um against the drawn 3.735 um, so the extracted steps read about 0.1 % high. LVS accepts it, and the trim takes it up.

## The top cell's channel

The top cell joins the blocks through one channel between its two rows, one met4 track a net and met3 stubs from the pads. With the rows in a fixed order, an upper stub and a lower stub of two nets overlapped in both directions, so no order of whole tracks could serve. The top script now tries both orders of the upper row and every order of the lower row with the amplifier's G under the mirror's G, and keeps the narrowest arrangement whose stubs can be ordered.

## Rows on the blocks alone

The first start-up row held VBP at VDD less 0.6 V and asked where the sink on G fell under 10 nA. At ff it never did, because the fixed VBP over-biased the comparator's tail. The bench now puts the amplifier's bias diode on VBP, as in the macro, and the row asks where the sink falls under its 100 nA bleed, between 0.652 V (ss) and 0.777 V (ff) with A at 0.6 V.

The first ladder row divided each step by the drawn 2.616 mV (568.6 ohm at 4.6 uA). The resistor corners and the temperature move the unit to 2.93 mV at ss and 2.34 mV at ff, so that row failed with a healthy ladder. The row now divides each step by the string's own mean unit drop.

## Wake-up overshoot at 1.98 V and 0 C

With the wire loads gone from the schematics, the crossings' run of every end of the ranges found a spike of 22.0 mV on VREF, about 40 ns long and 0.4 us after PD falls, at fs transistors, low passives, 0 C and 1.98 V (`python3 -m wakeref.crossings --ends`, revision ee7f4b1). With Cc and CF back at 0.7 pF and Rz at 3.17/gm6 the schematic still gave 11.8 mV there, and 0 mV before the blocks were drawn, when the schematics carried estimated wire loads. The same point with every block extracted under the schematic top, without the top cell's wiring, has no overshoot and settles in 1.49 us (`signoff sim` of the wake bench with that corner added to a copy of the configuration). At 1.98 V and 0 C the whole drawn macro rises well above its final value for a short time after PD falls, at every process, which fails the 3 mV overshoot target. The specification's wake-up row still holds. The sign-off's overshoot rows run on the blocks extracted under the schematic top, and the whole drawn macro's wake-up runs at tt, ss and ff only, where it has no overshoot, so no gate sees this point. It has no fix yet.
