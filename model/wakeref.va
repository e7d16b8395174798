// Wakeref behavioural model

`include "constants.vams"
`include "disciplines.vams"

module wakeref(VREF, PD, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0, VDD, GND);
    inout VREF, PD, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0, VDD, GND;
    electrical VREF, PD, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0, VDD, GND;

    // start-up state, loop pole
    electrical start, settle;

    parameter real tnom = 27;

    // pnp array: VBE of Q1 at i0, and delta-VBE of Q1 against eight Q2 units
    parameter real vg0 = 1.1096 from (0:inf);
    parameter real vbe0 = 0.6977 from (0:inf);
    parameter real xti = 5.62;
    parameter real nf = 1.017 from (0:inf);
    parameter real i0 = 2e-6 from (0:inf);
    parameter real dvbe0 = 54.45e-3 from (0:inf);
    parameter real dvbe1 = 182.3e-6;
    parameter real dvbe2 = 0;

    // core resistors and the ladder's total, quadratic in temperature
    parameter real r1 = 26.04e3 from (0:inf);
    parameter real r1tc1 = 5.015e-4;
    parameter real r1tc2 = 1.2e-6;
    parameter real r2 = 278.7e3 from (0:inf);
    parameter real r2tc1 = 5.021e-4;
    parameter real r2tc2 = 1.2e-6;
    parameter real r3 = 139.9e3 from (0:inf);
    parameter real r3tc1 = 4.048e-4;
    parameter real r3tc2 = 0.97e-6;

    // output copy MO against MA, with its supply and temperature terms
    parameter real ratio = 1.0 from (0:inf);
    parameter real ratiotc1 = 0;
    parameter real ratiotc2 = 0;
    parameter real ratiov1 = 0;
    parameter real ratiov2 = 0;
    parameter real vnom = 1.8 from (0:inf);

    // ladder tap at code 16 and its step per code
    parameter real tap16 = 0.939 from (0:1];
    parameter real tapstep = 4.065e-3;

    // amplifier input offset, B against A
    parameter real vos = 0;

    // wake-up: start-up delay, loop pole, output resistance into the load
    parameter real tdelay = 0.03e-6 from (0:inf);
    parameter real tau = 0.23e-6 from (0:inf);
    parameter real rout = 131e3 from (0:inf);
    parameter real vddon = 1.2 from (0:inf);

    // supply current, active and in power-down
    parameter real iq = 31e-6 from [0:inf);
    parameter real ipd = 20e-9 from [0:inf);

    real dt, tratio, vt, dvbe, rr1, rr2, rr3, ie, vbe, ibranch;
    real supply, dv, copy, code, tap, target, enable, kick;

    analog function real rising;
        input x, width;
        real x, width;
        rising = 0.5 * (1 + tanh(x / (2 * width)));
    endfunction

    analog begin
        dt = $temperature - (tnom + `P_CELSIUS0);
        tratio = $temperature / (tnom + `P_CELSIUS0);
        vt = $vt;

        // PTAT current dVBE/R1, forced by the amplifier across R1
        dvbe = dvbe0 + dvbe1 * dt + dvbe2 * dt * dt;
        rr1 = r1 * (1 + r1tc1 * dt + r1tc2 * dt * dt);
        ie = (dvbe + vos) / rr1;

        // CTAT current VBE/R2, VBE of Q1 at that emitter current
        vbe = vg0 - (vg0 - vbe0) * tratio - xti * vt * ln(tratio) + nf * vt * ln(ie / i0);
        rr2 = r2 * (1 + r2tc1 * dt + r2tc2 * dt * dt);
        ibranch = ie + vbe / rr2;

        // output copy into R3
        supply = V(VDD, GND);
        dv = supply - vnom;
        copy = ratio * (1 + ratiotc1 * dt + ratiotc2 * dt * dt + ratiov1 * dv + ratiov2 * dv * dv);
        rr3 = r3 * (1 + r3tc1 * dt + r3tc2 * dt * dt);

        // trim code from the pins, tap of the ladder
        code = 16 * rising(V(TRIM4, GND) - supply / 2, 0.02)
             + 8 * rising(V(TRIM3, GND) - supply / 2, 0.02)
             + 4 * rising(V(TRIM2, GND) - supply / 2, 0.02)
             + 2 * rising(V(TRIM1, GND) - supply / 2, 0.02)
             + rising(V(TRIM0, GND) - supply / 2, 0.02);
        tap = tap16 + tapstep * (code - 16);
        target = copy * ibranch * rr3 * tap;

        // enable: PD low and the supply up
        enable = rising(supply / 2 - V(PD, GND), 0.02) * rising(supply - vddon, 0.02);

        // start-up delay: a first-order state that releases the core halfway
        I(start) <+ V(start) - enable;
        I(start) <+ ddt(tdelay / ln(2) * V(start));
        kick = enable * rising(V(start) - 0.5, 0.01);

        // loop settling, then the tap resistance into the load
        I(settle) <+ V(settle) - kick * target;
        I(settle) <+ ddt(tau * V(settle));
        I(VREF, GND) <+ (V(VREF, GND) - enable * V(settle)) / rout;

        // supply current
        I(VDD, GND) <+ ipd + enable * iq;
    end
endmodule
