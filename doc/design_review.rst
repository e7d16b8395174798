Design review
=============

The plan of the macro was reviewed before design work by reading and hand analysis. Each finding below gives the failing case, its severity, the fix and the test or run that covers it. A later case from a second reading of the plan is listed last. The runs named here are the sign-off run of the README (``signoff run signoff/wakeref.toml``, schematic netlists) unless another is given.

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
     - The loop bench prints ``return_sign`` (+1 at every corner) and gives no figure unless the operating-point VREF is within 0.6 V ± 50 mV. The psrr bench has the same guard.
   * - 2
     - A 35 um² input pair gives an untrimmed spread of 14 to 16 mV, and some of 30 seeds cannot be trimmed.
     - major
     - Input pair of 120 um² a side, untrimmed VREF centred near 604 mV, ratio-metric code 16 + round(231 (0.6/V16 − 1)).
     - Rows trim_error and untrimmed_sigma (30 seeds, sigma 9.70 mV), and the edge tests of the trim procedure in ``tests/test_trim.py``.
   * - 3
     - A regular pfet_01v8 on G needs 1.40 V at ss, 1.62 V, 0 C, so G falls to ground.
     - critical
     - Every PMOS on G is pfet_01v8_lvt. The headroom at ss, 1.62 V, 0 C (``bench/headroom.sp`` through ``python3 -m wakeref.bench deck``) is VBE 0.748 V, tail VSD 0.292 V, G 0.459 V and second-stage VDS 0.459 V.
     - Every row at ss, and the headroom run.
   * - 4
     - At a 3 MHz crossover the margin was 54 degrees.
     - major
     - The loop crosses at 2.5 to 4.5 MHz. The mirror units are 3 um long, which keeps the zero where their gate capacitance bypasses the source degeneration above the crossover, and Rz is 3/gm of the second stage, which puts the Miller zero in the left half-plane near 16 MHz.
     - loop_pm at every corner on the schematic (69.5 degrees worst, at ff), and the pole and zero table below (``make poles``). The extracted run is not done yet.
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
     - The start-up pair injects into node A until the probe current across a replica of 0.8 R2 exceeds V(A), which happens near 70 % of the final current, and it defaults to injecting with both inputs at ground.
     - wake_pd and both ramp rows at every corner. Wake from PD with the largest-offset seeds (samples 11 and 2, +20.5 mV and −16.9 mV untrimmed) settles in 4.67 and 4.66 us at ss, 1.98 V, 0 C and in 3.93 and 3.88 us at ff, 1.62 V, 110 C (``bench/wake.sp`` through ``python3 -m wakeref.bench deck`` and ``python3 -m wakeref.settle``).
   * - 8
     - On the 1 ms ramp at ff, VDD still rises 0.32 V after 1.62 V, which needs 41 dB of DC rejection.
     - minor
     - DC rejection from the two-stage loop gain, with MO matched to MA in length.
     - psrr_dc (55.4 dB worst, at ff) and wake_ramp_1ms.
   * - 9
     - A res_high_po head of 718 Ω at 0.35 um is more than one tap segment.
     - minor
     - Ladder units of 1 um width (300 Ω head in a 1.14 kΩ segment), every unit of R3 the same.
     - ``make codes``: steps of 0.4328 to 0.4330 % at every corner.
   * - 10
     - The wake and ramp rows would pass a reference that settles at a wrong level, such as 0.2 V after a stalled start-up, because the band is centred on the final mean.
     - major
     - The settling measurement refuses a final mean outside 0.6 V ± 50 mV, so the row gets no figure and fails.
     - ``tests/test_settle.py`` (a stalled wake to 0.2 V must raise), the wake and ramp rows, and the project's own rows wake_level, ramp_level_1us and ramp_level_1ms in ``signoff/wakeref.toml``, which print the final mean VREF that each settling figure is measured at.

Loop poles and zeros
--------------------

``make poles`` runs the loop bench at each corner through ``signoff sim``, so the amplifier and the pnp array are the extracted layout (capacitance only) and the other blocks are schematic, and then fits the results with ``python3 -m wakeref.loopfit``. The open-loop figures come from the return ratio found by double injection; the gain margin is taken where its phase first falls through −180 degrees. The closed-loop poles and zeros are a vector fit, with stable poles, of the impedance at G with the loop closed (the bench's current injection); the fit stays within 0.15 dB and 0.8 degrees of the simulated points from 10 Hz to 100 MHz. A pair is given by its natural frequency and Q. 2 pF on VREF, code 16.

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
     - 67.6 dB
     - 4.33 MHz
     - 75.6 deg
     - 9.68 MHz
     - 7.5 dB
     - pair 10.2 MHz Q 0.82; pair 26.3 MHz Q 0.91
     - 131 kHz; pair 22.6 MHz Q 0.78
   * - ss, 1.62 V, 0 C
     - 66.9 dB
     - 3.56 MHz
     - 81.0 deg
     - 8.83 MHz
     - 9.1 dB
     - 5.75 MHz; pair 8.78 MHz Q 0.76; pair 25.7 MHz Q 0.68
     - 109 kHz; pair 9.01 MHz Q 0.58; 35.3 MHz
   * - ff, 1.98 V, 110 C
     - 60.5 dB
     - 4.59 MHz
     - 70.4 deg
     - 9.25 MHz
     - 6.5 dB
     - pair 9.21 MHz Q 1.15; pair 18.6 MHz Q 0.70
     - 320 kHz; pair 14.1 MHz Q 0.82

The zeros at G are those of the impedance seen there with the loop closed; they are not zeros of the return ratio. Rz is four 0.69 um units of 9.5 kohm (3/gm6, 38 kohm, by the sizing at 4.5 uA) against Cc of 0.30 pF, which puts the Miller zero at gm6/(2 Cc), about 22 MHz in the left half-plane with gm6 of 83 uS at tt from the operating point, by design; the fit of the impedance at G does not show it separately. On the schematic the same table gave 76.2, 81.5 and 70.7 degrees and 7.4, 8.8 and 6.3 dB, so the drawn core moves the margins by less than 0.5 degrees and 0.3 dB. The first cut, with 6 um mirror units and Rz at 2/gm6, had 58.7 degrees and 3.4 dB at ff and a closed-loop pair of Q 2.6; the design notes give the cause.
