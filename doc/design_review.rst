Design review
=============

The plan of the macro was reviewed before design work by reading and hand analysis (findings 1 to 9, and 10 from a second reading). The first landing was then read and its benches rerun (11 to 13), and the changed start-up and amplifier bias were reviewed again by simulation, with the largest-offset mismatch samples at the worst corners and crossings (14 and 15). The miss of the stretch bar on PSRR at DC at the hot, low-supply crossings was closed next (16). The margins at every crossing and the wake-up of 4 us came next, with the plan's findings on them (17 to 19) and a review of the changed design (20 to 24). The mirror's headroom and the supply step come last, with the plan's findings on them (25 to 29) and a review of the changed design (30 to 35). Each finding gives the failing case, its severity, the fix and the test or run that covers it. The runs named here are the sign-off run of the README (``signoff run signoff/wakeref.toml``, schematic netlists) unless another is given.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - With node A on the non-inverting input, the DC return ratio is positive and G latches near ground.
     - critical
     - Node B drives the non-inverting input, so G rises when V(B) − V(A) rises.
     - The loop bench prints ``return_sign`` (+1 at every corner), taken from the voltage injection alone because the gates on G draw no DC current, and gives no figure unless the operating-point VREF is within 0.6 V ± 50 mV. The psrr bench has the same guard.
   * - 2
     - A 35 um² input pair gives an untrimmed spread of 14 to 16 mV, and some of 30 seeds cannot be trimmed.
     - major
     - Input pair of 120 um² a side, untrimmed VREF centred near 604 mV, ratio-metric code 16 + round(231 (0.6/V16 − 1)).
     - Rows trim_error and untrimmed_sigma (30 seeds), and the edge tests of the trim procedure in ``tests/test_trim.py``. The README gives the figures of the last sign-off run.
   * - 3
     - A regular pfet_01v8 on G needs 1.40 V at ss, 1.62 V, 0 C, so G falls to ground.
     - critical
     - Every PMOS on G is pfet_01v8_lvt. The headroom at ss, 1.62 V, 0 C (``CORNER=ss python3 -m wakeref.bench deck bench/headroom.sp``) is VBE 0.748 V, tail VSD 0.264 V, G and second-stage VDS 0.459 V, and 0.667 V across the core-share unit MT.
     - Every row at ss, and the headroom run.
   * - 4
     - At a 3 MHz crossover the margin was 54 degrees.
     - major
     - The loop crosses at 3.3 to 4.2 MHz. The mirror units are 3 um long, which keeps the zero where their gate capacitance bypasses the source degeneration above the crossover, and Rz is 3/gm of the second stage, which puts the Miller zero in the left half-plane near 16 MHz.
     - loop_pm at every corner on the extracted core, and the pole and zero table below (``make poles``, extracted core).
   * - 5
     - A loop broken without the load on G misreads the margin.
     - major
     - Middlebrook double injection (voltage and current) at the amplifier output, with the mirror gates left on G.
     - ``bench/loop.sp``.
   * - 6
     - On the 1 ms ramp VREF settles before VDD reaches 1.62 V, and at ss the crossing is never seen.
     - critical
     - t0 = tramp · 1.62/vdd, final value as the mean at the end of the run, figure max(0, last exit − t0).
     - wake_ramp_1us and wake_ramp_1ms at every corner, and the known-answer tests in ``tests/test_settle.py``.
   * - 7
     - A start-up that releases in the dead zone stalls at a third of the current or falls back to zero.
     - major
     - The start-up kicks until the probe current across a replica of 0.8 R2 exceeds V(A), which happens near two thirds of the final current, and it defaults to kicking with both inputs at ground (finding 11 gives the present circuit).
     - wake_pd and both ramp rows at every corner, and the 30-sample rows wake_pd_mismatch and ramp_1us_mismatch at ss and ff. Wake from PD with the largest-offset seeds (samples 17 and 25, +24.6 mV and −6.9 mV untrimmed at tt) settles in 5.67 and 5.93 us at ss, 1.98 V, 0 C and in 4.94 and 5.22 us at ff, 1.62 V, 110 C (``bench/wake.sp`` through ``python3 -m wakeref.bench deck`` and ``python3 -m wakeref.settle``).
   * - 8
     - On the 1 ms ramp at ff, VDD still rises 0.32 V after 1.62 V, which needs 41 dB of DC rejection.
     - minor
     - DC rejection from the two-stage loop gain, with MO matched to MA in length.
     - psrr_dc and wake_ramp_1ms at every corner. At 110 C and 1.62 V the crossings give 56.0 dB with the cascoded mirror units (the crossings record), which covers the 41 dB that this case needs.
   * - 9
     - A res_high_po head of 718 Ω at 0.35 um is more than one tap segment.
     - minor
     - Ladder units of 1 um width (300 Ω head in a 1.14 kΩ segment), every unit of R3 the same.
     - ``make codes``: steps of 0.4328 to 0.4330 % at ss.
   * - 10
     - The wake and ramp rows would pass a reference that settles at a wrong level, such as 0.2 V after a stalled start-up, because the band is centred on the final mean.
     - major
     - The settling measurement refuses a final mean outside 0.6 V ± 50 mV, so the row gets no figure and fails.
     - ``tests/test_settle.py`` (a stalled wake to 0.2 V must raise), the wake and ramp rows, and the project's own rows wake_level, ramp_level_1us and ramp_level_1ms in ``signoff/wakeref.toml``, which print the final mean VREF that each settling figure is measured at.
   * - 11
     - The start-up steered a PMOS pair's current into node A. That is not the NMOS pull-down kick of the specification, and a kick on G that switched off at release had oscillated (design notes).
     - major
     - The pair that compares node A with the probe replica now feeds an NMOS diode, mirrored into a sink of 15 times its current on G and a sink of twice its current on node B. Both fade together as PROBE passes A, so nothing switches at release. A first version with a switch on G released by the probe hung between 0.33 V and 0.36 V at ss (design notes).
     - wake_pd, wake_ramp_1us and wake_ramp_1ms at every corner, and the 30-sample rows wake_pd_mismatch and ramp_1us_mismatch at ss and ff.
   * - 12
     - PSRR at 10 kHz was 40.2 dB at ss, because the amplifier's resistor-fed tail fell to 3.2 uA there, and the row is judged on the extracted core.
     - major
     - The bias is a 0.3 uA resistor floor plus 1.5 uA copied from one core unit, so the tail is 5.2 uA at ss. The ladder switches are 1 um wide, which cut the ripple coupled into the taps. The floor keeps the amplifier running at zero core current.
     - psrr_10k at every corner on the extracted core, and ``make crossings`` on the schematic (44.2 dB worst, at ff transistors with high resistors, 110 C, 1.62 V). Phase and gain margin from ``make poles``.
   * - 13
     - The generated ladder repeated one long sizing comment beside about 400 devices.
     - minor
     - The generator writes each group's reason once, above the group, and a short reason beside each device.
     - ``netlist/gen_ladder.py`` (``make ladder``).
   * - 14
     - At the operating point the start-up pair still passed about 5 nA into its sink diode, because PROBE sits only 0.28 V above A. The sinks then drew 10 nA from node B and 100 nA from G at ss, which moved VREF by 2.5 to 3 mV when cold and by 0.1 mV at 110 C. TC rose from 20 to 36 ppm/C at tt, over the 35 ppm/C stretch bar, and DC supply rejection fell from 62.8 dB to 51.5 dB at ss.
     - major
     - A long NMOS (0.42/8 um) on the core-share bias line bleeds the sink diode. It draws about 100 nA at full core current, which leaves the sinks at picoamperes, and nothing at zero core current, so the kick from ground is unchanged.
     - tc and tc_typical at every corner, psrr_dc, and the wake and ramp rows with their 30-sample rows.
   * - 15
     - The gain margin had little to spare: 6.3 dB at ff, and one mismatch sample (14) at ss transistors with low resistors, 0 C, 1.98 V fell to 5.97 dB. A larger Rz (4/gm6) raised the phase margin but lowered the gain margin to 6.1 dB at ff.
     - minor
     - Cc from 0.30 pF to 0.34 pF, at a cost of about 0.6 dB of PSRR at 10 kHz. The gain margin on the extracted core is 7.0 dB at ff with the cascoded mirror units of finding 16, and that sample has 7.09 dB on the schematic.
     - ``make poles`` (extracted core) and the gain-margin column of ``make crossings``.
   * - 16
     - PSRR at DC was 48.3 dB at ff transistors with low passives, 110 C and 1.62 V, against the stretch bar of 55 dB. There MO had 0.1 V less across it than MA and MB and sat near its knee, so its current rose 505 ppm for a 0.1 V supply step against 200 ppm for MA, and the loop corrects MA and MB only.
     - minor
     - MA, MB and MO drive their nodes through pfet_01v8 cascodes (16/0.5 um) with the gate on GND and the well on the source, so every unit sees the cascode's VSG at its drain. R2/R1 went from 11.04 to 10.90 to keep the trimmed curve centred. PSRR at DC is now at least 56.0 dB at every crossing.
     - ``make crossings`` (PSRR DC column), and ``bench/mirror_step.sp`` through ``python3 -m wakeref.bench deck`` for the headroom of each unit and cascode, also with the largest-offset seeds 17 and 25 at ff transistors with high passives, 110 C and 1.62 V (the crossings record). psrr_dc at every corner on the extracted core.

Margins at every crossing
-------------------------

The margins were then raised at every corner and crossing, including the kit's process skews sf and fs, and the wake-up brought within 4 us. Each target below gives the failing case before the change, the fix and the run that covers it. The design notes give each cause in full, and the crossings record gives every figure at every crossing.

.. list-table::
   :header-rows: 1
   :widths: 16 30 30 24

   * - Target
     - Failing case before
     - Fix
     - Test or run
   * - Wake-up from PD and start-up on a 1 us ramp within 4 us, every mismatch sample, no overshoot
     - 7.70 us at ff transistors, high passives, 0 C, 1.62 V, and 7.35 us over 30 samples at ss. About 4 us went before the core was on, and the tap settled with a time constant of 0.72 us.
     - Two MO units into a ladder of half the resistance, half units for MPROBE and MT, a kick of VBP by 0.8 pF from PDBUF as PD falls, a regular-Vt comparator pair, a 1 um kick mirror with a sink on VBP.
     - Own rows wake_pd_fast, ramp_1us_fast and their overshoot rows at every corner, and the 30-sample rows at ss and ff. Wake-up and ramp columns of the crossings.
   * - Gain margin of 10 dB with phase margin of 60 degrees
     - 6.7 dB at a crossing and 7.0 dB at ff on the extracted core.
     - MN6 at 3 um, Cc of 0.5 pF, 0.4 pF on node A, Rz at 2.15/gm6. Narrow degeneration units did not help.
     - Own rows loop_gm and loop_pm_margin at every corner, ``make poles``, the GM column of the crossings.
   * - Power-down current of 100 nA, sf and fs at 110 C and 1.98 V included
     - 176.9 nA at fs, 110 C, 1.98 V (fast pfets), 89.7 nA of it through the amplifier tail.
     - Cascode gates of MA, MB and MO on PDBUF, regular-Vt switches in the drains of the two tails.
     - PD column of the crossings, ``bench/pd_paths.sp`` at fs, 110 C, 1.98 V (21.8 nA).
   * - Active current of 31.5 uA at tt
     - A second MO unit alone would have raised 30.5 uA to about 32.9 uA.
     - MPROBE and MT as half units, and a comparator tail that runs in triode at the operating point.
     - Own row i_active_margin (30.9 uA).
   * - PSRR of 43 dB at 10 kHz and 55 dB at DC, sf and fs included
     - fs, 110 C, 1.98 V: 43.9 dB and 45.9 dB, the input pair at the edge of saturation. The first cut of the changed design gave 53.3 dB at DC at sf, 0 C, 1.62 V.
     - lvt mirror load and second stage, a 4 um tail and a 40 um tail switch.
     - psrr_10k and psrr_dc at every corner, the PSRR columns of the crossings.
   * - TC of 25 ppm/C, sf and fs included
     - 30.0 ppm/C at fs, 110 C, 1.98 V. After the ladder change, 30.6 to 40.8 ppm/C.
     - lvt load, the second stage at the load's length, R2/R1 of 10.70.
     - tc and tc_typical at every corner, the TC columns of the crossings.

The review of the plan beyond the specification gave three findings on this step. They are numbered here after the findings above.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 17
     - The 4 us budget left out the kick's release and the loop's settling, and the tap term alone is 3.1 to 3.6 us, so a faster start-up alone cannot reach 4 us. A larger floor for VBP would cost about 9 uA through the bias mirror.
     - major
     - The tap's time constant is halved by two MO units into half the resistance, VBP is kicked by a capacitor as PD falls, and the active current is held by half units.
     - Own wake-up rows of 4 us at every corner and over 30 samples at ss and ff.
   * - 18
     - A smaller probe unit with a longer replica multiplies the probe's time constant, releases the kick late and makes VREF overshoot.
     - major
     - The half probe unit drives a replica of four 0.35 um units, whose body capacitance per ohm is an eighth of the 1 um units', so by hand estimate the probe's time constant stays near 0.08 us. The wake and ramp benches print the peak of VREF above its final value.
     - Own overshoot rows at every corner and over 30 samples at ss and ff (at most 0.0004 mV over 30 samples at ss in ``signoff sim``).
   * - 19
     - Cc alone buys 0.5 dB of gain margin for 0.6 dB of PSRR, so 10 dB by Cc alone breaks the 43 dB PSRR target.
     - minor
     - Cc rose by 1.7 dB of PSRR only, and the rest came from the second stage, node A and Rz. The plan's remedy of narrow degeneration units was tried and lowered the margin (design notes).
     - loop_gm at every corner, the GM and PSRR columns of the crossings.

The changed design was then reviewed once more, as the plan was, by simulation of the schematic: start-up from PD and on both ramps with the largest-offset samples at the worst crossings, headroom at ss, 1.62 V, 0 C, stability at ff and at the skews, and the power-down paths at fs. The review ran on an intermediate revision, before the amplifier was drawn again and before Rz, the tail switch and the PDBUF pull-up took their final values. Its findings and what became of each:

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 20
     - The drawn amplifier no longer matched its netlist (lvt load, MN6 and tail lengths, the tail switch and the PDBUF port), so no row could run on the extracted core.
     - critical
     - The layout script draws the amplifier to its netlist again, with the tail switch in the bias row.
     - ``signoff run signoff/core.toml`` (DRC, LVS, extraction and the cells' rows), and every row of the macro on the extracted core.
   * - 21
     - With mismatch, PSRR at 10 kHz at sf transistors, low passives, 0 C, 1.62 V falls to 34.7 dB (seed 15, below the specification's 40 dB, four of 30 samples under 40 dB), and to 40.9 dB at the ss corner itself, where three samples are under 43 dB. The mirror units sit 40 mV above VDSAT there, so their mismatched output conductance moves the core current with the supply. The landed design before this change was no better (33.7 dB). The psrr rows run without mismatch and do not see it.
     - major
     - Not mended at the time. Three attempts are recorded in the design notes, and each pushed the gain margin under 10 dB while leaving samples under 40 dB. The cascode bias of finding 25 mended it: 49.7 dB worst of 30 samples at that point, and at least 51.2 dB at every crossing.
     - Hand-run seeds of ``bench/psrr.sp`` at that crossing (design notes), now the own row psrr_10k_mismatch and the mismatch pass of the crossings.
   * - 22
     - PSRR at DC at sf, 0 C, 1.62 V was 49.6 dB with low passives and 53.3 dB with high passives, against 56.7 and 58.2 dB before the change, because the tail and its switch had too little headroom.
     - minor
     - A 4 um tail and a 40 um switch: 55.2 dB at sf_cold_low. With low passives, a point outside the crossings, it remains under 55 dB (crossings record, ``--ends``).
     - PSRR DC column of the crossings.
   * - 23
     - Gain margin under 10 dB at 0 C, 1.98 V and low passives (9.4 dB at ss, 8.9 dB with mismatch), a point outside the crossings.
     - minor
     - Rz at 2.15/gm6: 10.0 dB nominal (9.96 dB unrounded). With mismatch it was 9.6 dB worst over 30 samples at ss, and PSRR at 10 kHz 42.95 dB worst over 30 samples at ff transistors, high passives, 110 C, 1.62 V, so Cc could not close both. After the changes of findings 25 and 28 the two figures are 10.9 dB and 53.5 dB over the same samples.
     - ``--ends`` run of the crossings, hand-run seeds of ``bench/loop.sp``.
   * - 24
     - A PD pulse of 30 to 40 ns gave a wake-up of 4.1 us at sf, high passives, 0 C, 1.62 V, because the weak PDBUF pull-up left PDBUF at 0.97 V and the kick of VBP small.
     - minor
     - The PDBUF inverter is 4 um wide at 0.5 um on both sides: 2.1 to 2.3 us for pulses of 20 to 100 ns.
     - Hand-run PD pulses at sf and ss, 0 C, 1.62 V.

Found sound by the review: wake-up from PD at five processes, both passive corners, both ends of temperature and supply, nominal and the two largest-offset samples (3.18 us worst, 3.39 us over 30 samples at sf with high passives), no overshoot anywhere, the 1 ms ramp settled before VDD reaches 1.62 V, forced input offsets of ±7 mV (about ±42 mV at VREF) with no stall, the kick fading at 61 to 84 % of the final current, the headroom at ss, 1.62 V, 0 C (MA 0.12 V above VDSAT, its cascode 0.21 V, the tail 0.12 V), phase margin of at least 86 degrees at 40 points, the power-down paths at fs, 110 C, 1.98 V adding up to the total, and the trimmed TC of 18.2 to 23.5 ppm/C at 11 crossings.

Mirror headroom and the supply step
-----------------------------------

The review of the plan's cascode bias and supply feedforward gave five findings, numbered here 25 to 29. The runs named are the crossings of the schematic (``python3 -m wakeref.crossings``, with ``--mismatch`` for 30 samples and ``--ends`` for every end of the ranges) and the sign-off run of the README (``signoff run signoff/wakeref.toml``, extracted amplifier and pnp array), both on revision 77729e5.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 25
     - At sf transistors, low passives, 0 C, 1.62 V a regular-Vt cascode needs 1.04 V of VSG, so no gate at or above ground leaves the units 0.1 V above VDSAT, and their mismatched output conductance moves MO against MA with the supply.
     - critical
     - lvt cascodes of 32/1 um with their gate on VCAS from a replica of a seventh of a unit. Over 30 samples at sf and ss, 0 C, 1.62 V, each unit keeps at least 0.115 V of VSD above its VDSAT and each cascode of A and B at least 0.12 V (the review's run below).
     - Own row psrr_10k_mismatch (30 samples at ss and ff, 53.6 dB worst), the mismatch pass of the crossings (51.2 dB worst, sf_cold_low), ``bench/mirror_step.sp`` for the headroom (design notes).
   * - 26
     - With the cascodes as the power-down cut, their gate sits at VDD in power-down, and a core-fed bias has no current to pull it down when PD falls, so the kick would release near 4 % of the final current.
     - critical
     - Regular-Vt switches on PDBUF above each unit's degeneration cut the units, VCAS rests at ground in power-down, and MPROBE has the same cascode. MT stays uncascoded, because it starts the IB current that pulls VCAS down (a cascoded MT stalled the start-up, design notes).
     - Wake and 1 us ramp rows over 30 samples at ss and ff, and the wake-up and ramp columns of the crossings (2.69 us and 2.58 us worst, no overshoot). Power-down current 2.85 nA at fs, 110 C, 1.98 V.
   * - 27
     - A cascode gate that tracks node A leaves the whole supply step on each unit's VSD.
     - major
     - Dropped from the plan.
     - None needed.
   * - 28
     - On a supply step of 0.18 V in 1 us the loop cannot move G as fast as VDD, so VREF moved by 9 to 18 mV.
     - major
     - A MIM capacitor from VDD to D1 equal to Cc, 0.7 pF. The gain margin with its load on D1 was held by Rz at 3/gm6, Cc of 0.7 pF and 0.6 pF on node A (design notes).
     - Own row supply_step at every corner (3.22 mV worst), the supply step column of the crossings (3.37 mV worst), and the gain margin over 30 samples (own row loop_gm_mismatch, 11.46 dB worst).
   * - 29
     - A replica of a whole unit costs 2.28 uA and takes the active current at tt over 31.5 uA.
     - minor
     - A replica of a seventh of a unit, 0.33 uA, with its sink on the IB line.
     - Own row i_active_margin (30.5 uA at tt).

The changed design was then reviewed by simulation as the plan was, on an intermediate revision with a capacitor from VCAS to VDD, Cc of 0.6 pF, a 120 um2 pair and the amplifier not yet drawn again: start-up from zero current with the largest-offset samples at the worst crossings, headroom of every unit and cascode at sf, 0 C, 1.62 V and at fs, 110 C, 1.98 V over 30 samples, stability where the gain margin is least, the power-down paths at fs and PD exit after short pulses, and supply steps during start-up. Its findings and what became of each:

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 30
     - VREF overshot on the 1 us ramp at sf and ss transistors, 0 C: 26.6 mV in sample 1 at sf, low passives, 1.62 V, and 20 of 30 samples out of the band there. During the ramp VCAS rose to about 1 V while IB carried nothing, so the cascodes set the core current, and it then relaxed with a time constant near 1 us after the kick released.
     - major
     - The capacitor from VCAS to VDD, which lifted VCAS with the ramp, is removed, so the sink brings VCAS down within about 0.8 us. A pull-down of VCAS from the kick node K was tried on a copy and also cured it, but is not needed without the capacitor. No sample at sf or ss with either passive corner, at 0 C, 1.62 V or 1.98 V, overshoots by more than 0.01 mV.
     - Own rows ramp_1us_overshoot_mismatch and wake_pd_overshoot_mismatch (30 samples at ss and ff), and the ramp overshoot column of the crossings, which the crossings tool gained for this case.
   * - 31
     - The drawn amplifier did not carry the feedforward capacitor, so LVS failed and the benches of the macro simulated the extracted amplifier without it (PSRR at 10 kHz 43.6 dB at ss there, 55.5 dB on the schematic).
     - major
     - The amplifier is drawn again with CF under the mirror load, D1 dropping onto its top plate on met4.
     - ``signoff run signoff/core.toml`` (DRC, LVS, extraction and the cells' rows), and every row of the macro on the extracted amplifier.
   * - 32
     - PSRR at DC at nominal fell under the plan's 55 dB target at points at 1.62 V: 53.7 dB at sf, high passives, 0 C, 50.8 dB at sf, low passives, 0 C, and 54.6 dB at fs, low passives, 110 C. At fs the supply step lands on the cascodes' VSD, and MO's cascode, draining into TOP, moves its unit more than MA's. At sf the amplifier's offset follows the supply through the tail's output conductance.
     - minor
     - The larger pair and load of the amplifier raised sf, high passives, 0 C to 56.3 dB (the sf_cold_low crossing). fs with low passives at 110 C and 1.62 V, a point outside the crossings, stays at 54.4 dB, under the target. Cascodes of 2 um recovered it to 55.7 dB in the review's run, for 0.9 dB of gain margin, and were not taken.
     - PSRR DC columns of the crossings and of ``--ends``.
   * - 33
     - PSRR at DC over 30 samples fell under the 50 dB target at two crossings: 47.9 dB at ff_hot_low (sample 9, a path through the ladder at 110 C) and 49.7 dB at sf_cold_low (sample 7, the amplifier's offset following the supply).
     - minor
     - The larger pair and load cut the amplifier's share, and after the draws moved the two crossings give 52.5 dB and 52.2 dB. The ladder path was not traced to a device.
     - The mismatch pass of the crossings.
   * - 34
     - The crossings tool printed the supply step without holding it to its 8 mV target, and had no ramp overshoot column.
     - minor
     - Each crossing's row ends with the design targets it misses, the supply step and both overshoots among them, and the mismatch pass does the same.
     - ``tests/test_crossings.py`` (a step of 9 mV reads as missed).
   * - 35
     - The Miller fault patch applied only with fuzz.
     - minor
     - Its hunks were made again against the redrawn amplifier.
     - The faults check of ``signoff run signoff/wakeref.toml``.

Found sound by the review: every crossing with a figure in every cell, wake-up from PD over 30 samples at six crossings (2.66 us worst, no overshoot), the order of events at PD exit (IB rises as G falls, because MT has no cascode, so VCAS cannot block the core), the 1 ms ramp over 30 samples at three points, the gain margin over 30 samples at three ends (11.28 dB worst), PSRR at 10 kHz over 30 samples at eight points (46.6 dB worst), the power-down paths at fs, 110 C, 1.98 V (2.82 nA in all), PD pulses of 30 ns to 1 us, 10 ns supply edges of 0.18 V (12.4 mV worst against 16.3 to 37.7 mV before), and supply steps during start-up. The probe's cascode runs in triode at the operating point when cold, which does no harm because PROBE sits at least 207 mV above node A there. Not checked by the review: TC, trim, the whole-macro bench, the model and the extracted core.

The amplifier's offset was then found to leave one of the 30 fixed-seed samples of the trim rows (sample 26) beyond the trim's reach once the added instances had moved the draws, and the pair and load were enlarged for it (design notes). A later change of the netlist can move the draws again, so the untrimmed sigma, not one sample, is the figure to watch.

The whole macro was then drawn: every block by its own layout script and the top cell by a script that places the blocks in two rows and joins them through one channel. The findings of that work, numbered 36 to 40, come from the sign-off runs of revision ee7f4b1 (``signoff run`` of ``signoff/wakeref.toml``, ``signoff/core.toml`` and ``signoff/macro.toml``), with every block extracted, unless a run is named:

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 36
     - With the mirror extracted, the gain margin at ff fell from 11.8 dB to 10.4 dB, and to 10.19 dB over 30 samples, against the 10 dB target. The cascodes' own n-wells put about 17 fF each on the cascode sources, and G carries 33 fF against the 12 fF of the old estimate.
     - major
     - Cc and CF of 0.9 pF and Rz at 4/gm6. The gain margin is 11.91 dB at ff and 11.06 dB in the worst of 30 samples (ss), and the amplifier's unity-gain frequency into the mirror rose from 12.4 to 16.1 MHz.
     - Own rows loop_gm and loop_gm_mismatch, the core row ota_ugf, ``make poles``.
   * - 37
     - The first move to the width-named resistors took its lengths from the kit's own cards of those devices, which the benches do not load. VREF at code 16 rose to 648 mV at tt and the trim ran out of codes.
     - major
     - The lengths come from the generic res_high_po formula, which is the device that the library simulates at each width.
     - trim_error and vref_trimmed.
   * - 38
     - PSRR at 10 kHz at ss fell from 56.1 dB to 53.7 dB with the ladder extracted (52.6 dB over 30 samples, against 40 dB and the 43 dB target). The path was not traced to a device.
     - minor
     - None needed. The margin to both limits is above 9 dB.
     - psrr_10k and psrr_10k_mismatch.
   * - 39
     - The supply step grew from 3.2 mV to 4.4 mV with every block extracted.
     - minor
     - None needed against the 8 mV target.
     - Own row supply_step.
   * - 40
     - The first rows on the start-up and the ladder alone failed with healthy blocks, the one by a fixed VBP that over-biased the comparator at ff, the other by a fixed step that the resistor corners move by 12 %.
     - minor
     - The start-up bench biases VBP through the amplifier's bias diode, and the ladder row divides each step by the string's own mean unit.
     - Rows startup_release and ladder_step16 of ``signoff/core.toml``.

The whole extracted macro, with the wiring between the blocks (2716 fF of extracted wiring in all), wakes from PD in 1.83, 2.58 and 1.36 us at tt, ss and ff. That is 0.06 to 0.26 us sooner than the wake row of the macro with each block extracted on its own (1.98, 2.64 and 1.62 us). The difference was not traced.

Planted faults
--------------

Each planted fault is a patch in ``tests/faults/`` that the sign-off applies to a copy of the project. The copy is rebuilt where the patch touches the layout, and only the row named is simulated. The faults check passes when that row fails on the copy and passes on the design. The first lines of each patch say that it is a deliberate test bug and give its figures. The figures below are from the faults checks of the sign-off runs of revision ee7f4b1 (``signoff run signoff/wakeref.toml`` and ``signoff run signoff/core.toml``), with every block drawn and extracted. The R1 fault patches the layout script of ``bgres`` as well as its netlist, so the extracted block carries it.

.. list-table::
   :header-rows: 1
   :widths: 26 22 12 40

   * - Fault
     - Patch
     - Caught by
     - Figure with the fault (limit)
   * - One Q2 unit left out of the hand-typed list of the layout script, so the array is 1:7
     - ``layout_missing_q2.patch``
     - qarray_dvbe
     - 50.96, 50.98 and 50.94 mV at tt, ss and ff (52.5 to 56.5 mV)
   * - Miller capacitor drawn and netlisted at a quarter of its area, 0.225 pF
     - ``miller_cap_quarter.patch``
     - loop_pm
     - 46.4, 56.3 and 35.3 degrees at tt, ss and ff (at least 50)
   * - R1 instanced at the unit length of R2, so R2/R1 is 10.0 and the model's R1 moves by 7.1 %
     - ``r1_length_of_r2.patch``
     - tc
     - 102.2, 100.3 and 104.4 ppm/C at tt, ss and ff (at most 70)
   * - Trim code formula with its ratio upside down, V16/0.6 instead of 0.6/V16
     - ``trim_ratio_inverted.patch``
     - vref_trimmed
     - 10.09, 21.99 and −0.09 mV at tt, ss and ff (±2 mV); at ff V16 lies within half a step of 0.6 V, so the code stays at 16

A nulling resistor below 1/gm of the second stage was the first candidate for the loop fault, and loop_pm does not catch it. With Rz at 3/gm6 and at a tenth of its length, the extracted core still had 70.0, 72.6 and 68.9 degrees at tt, ss and ff (``signoff sim signoff/wakeref.toml loop`` at each corner on a patched copy, on an intermediate revision of the margins), because the crossover lies far below gm6/Cc, so the right half-plane zero costs only a few degrees. The R1 fault leaves the trimmed VREF at 27 C near 0.6 V (600.8, 599.2 and 598.9 mV at codes 22, 20 and 22 in the fault run's tc sweep of revision 6c20ab0, codes 22, 19 and 23 in that of revision ee7f4b1), because the trim absorbs the fall of V16, which is why it is aimed at tc.

Loop poles and zeros
--------------------

``make poles`` runs the loop bench at each corner through ``signoff sim``, with every block the extracted layout (capacitance only), and then fits the results with ``python3 -m wakeref.loopfit``. The open-loop figures come from the return ratio found by double injection; the gain margin is the worst over every pass of its phase through an odd multiple of −180 degrees. The closed-loop poles and zeros are a vector fit, with stable poles, of the impedance at G with the loop closed (the bench's current injection); the fit stays within 0.12 dB and 0.7 degrees of the simulated points from 10 Hz to 100 MHz. A pair is given by its natural frequency and Q. 2 pF on VREF, code 16, revision ee7f4b1.

.. list-table::
   :header-rows: 1

   * - Corner
     - DC return ratio
     - Crossover
     - Phase margin
     - Phase −180 at
     - Gain margin
     - Closed-loop poles
     - Zeros at G
   * - tt, 1.8 V, 27 C
     - 63.3 dB
     - 1.92 MHz
     - 90.9 deg
     - 7.97 MHz
     - 12.1 dB
     - 2.05 MHz; pair 18.9 MHz Q 0.94
     - 100 kHz; 9.03 MHz
   * - ss, 1.62 V, 0 C
     - 62.6 dB
     - 1.72 MHz
     - 95.5 deg
     - 8.22 MHz
     - 12.4 dB
     - 1.60 MHz; pair 18.0 MHz Q 1.09
     - 89 kHz; 7.70 MHz
   * - ff, 1.98 V, 110 C
     - 62.1 dB
     - 1.88 MHz
     - 84.6 deg
     - 6.74 MHz
     - 11.9 dB
     - 2.57 MHz; pair 20.1 MHz Q 0.76
     - 121 kHz; 13.4 MHz

The zeros at G are those of the impedance seen there with the loop closed; they are not zeros of the return ratio. The closed-loop pair at ss has a Q of 1.09, the others under 1. Rz is four 0.69 um units of 12.0 kohm (4/gm6, 48.0 kohm, by the sizing at 4.5 uA) against Cc of 0.9 pF, with CF of 0.9 pF on D1 and 0.6 pF on node A. With the amplifier and the pnp array extracted and the other blocks schematic (revision 77729e5), with Cc and CF of 0.7 pF and Rz at 3.17/gm6, the table read 82.7, 87.4 and 76.9 degrees and 12.8, 13.9 and 11.6 dB, with the crossover at 2.1 to 2.3 MHz. With every block drawn and those values, the gain margin at ff fell to 10.4 dB (design notes). Before the changes of the mirror's headroom, with Cc of 0.5 pF, Rz at 2.15/gm6, 0.4 pF on node A and a 120 um2 pair, the table read 84.3, 88.1 and 80.4 degrees and 11.7, 12.7 and 10.8 dB, with the crossover at 3.0 to 3.3 MHz. Before the changes of the margins, with Cc of 0.34 pF, Rz at 3/gm6, a 4 um regular-Vt load and MN6, it read 77.8, 83.1 and 72.8 degrees and 7.9, 9.5 and 7.0 dB. The first cut, with 6 um mirror units and Rz at 2/gm6, had 58.7 degrees and 3.4 dB at ff and a closed-loop pair of Q 2.6; the design notes give the cause.
