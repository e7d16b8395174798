# Design notes

These notes record the design failures met while the first cut was built, each with its cause and fix. The runs were transient runs of the whole macro at tt unless a corner is named.

## Start-up oscillated with a kick on G

The first start-up pulled G to ground through an NMOS while a comparator saw node A above the probe voltage. The macro started, then fell into a relaxation oscillation of about 3 MHz between a large current and the dead zone. The kick released near 70 % of the final current, the amplifier then slewed G well past the operating point because its second stage was cut off, and the current dropped below the release point, so the kick fired again. A current-limited kick, a larger Miller capacitor and a degenerated input pair each left the oscillation in place. A small-signal look at the core showed why: below about 70 % of the final current, the difference of the impedances at nodes B and A has a right-half-plane zero near 1 MHz, because node A is then a high impedance, so the loop is not stable there.

The fix replaces the kick by a steering pair. While the probe voltage is below node A, the pair sends its tail current into node A. In the dead zone that raises A by tens of millivolts, which the amplifier reads as a request for more current. Near the operating point the pair is off and its leakage moves A by nanovolts. Nothing switches at release, so the loop is never thrown far from its operating point. Wake-up from PD now settles in 3.9 to 5.0 us at the three corners.

## Amplifier tail fed from G latched at zero current

The plan fed the amplifier tail from a PMOS on G. When G rose, the tail current fell, the first stage could no longer hold its output up, the second stage turned off and its load pulled G to VDD. A 200 ns, 6 uA pull-down of G from the operating point was enough to latch the macro at zero current. The tail, the second-stage load and the start-up pair are now biased from a resistor through a pfet_01v8_lvt diode, so the amplifier works whatever the core current is. The lvt diode keeps the bias within 0.64 to 1.5 times its typical value over the corners, against 0.5 to 1.9 times with a regular diode.

## PSRR at 10 kHz

With a 1.2 pF Miller capacitor the loop crossed at 0.9 MHz and PSRR at 10 kHz was 35.6 dB at tt. Without the loop a supply step moves VREF about twice as far (the mirror's VSG moves with VDD while the amplifier holds G), so PSRR at 10 kHz is the loop gain there less about 6 dB. The capacitor is now 0.30 pF, for a crossover of 1.7 to 3.4 MHz, and the bias diode is lvt, which raised the ss bias. The row is met with 0.2 dB to spare at ss, which is the first margin to recover.

## Temperature coefficient

With R2/R1 = 10 the trimmed VREF fell 9.3 mV from 0 C to 110 C (141 ppm/C). The ratio was raised to 10.96, and R1 and R2 were scaled so that the untrimmed VREF stays near 604 mV. The box-method figure is now 17 to 21 ppm/C at the three corners.
