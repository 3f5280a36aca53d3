`include "disciplines.vams"
`include "constants.vams"

// tap is the thermometer's count of high lines, one volt a line, summed in the deck
module dco(en, tap_count, ft0, ft1, ft2, ft3, ft4, ft5, ft6, fb0, fb1, fb2, fb3, fb4, ck);
    input en, tap_count, ft0, ft1, ft2, ft3, ft4, ft5, ft6, fb0, fb1, fb2, fb3, fb4;
    output ck;
    electrical en, tap_count, ft0, ft1, ft2, ft3, ft4, ft5, ft6, fb0, fb1, fb2, fb3, fb4, ck;
    electrical phase;

    // period law: T = 2 (t t_cell + t_0) + tap2 t^2 + tap3 t^3 + (1 + tapfine t + tapfine2 t^2) F,
    // with F the sum of the fine lines' own weights, the binary bits' sum scaled by g_uk with k
    // units on; each thermometer unit has its own weight, because the period curves with the
    // load across the span, and the bits weigh a few per cent more once a unit is on
    parameter real t_cell = 70e-12 from (0:inf);
    parameter real t_0 = 450e-12 from (0:inf);
    parameter real tap2 = 0.0;
    parameter real tap3 = 0.0;
    parameter real tapfine = 0.0;
    parameter real tapfine2 = 0.0;
    parameter real w_u0 = 24e-12 from [0:inf);
    parameter real w_u1 = 24e-12 from [0:inf);
    parameter real w_u2 = 24e-12 from [0:inf);
    parameter real w_u3 = 24e-12 from [0:inf);
    parameter real w_u4 = 24e-12 from [0:inf);
    parameter real w_u5 = 24e-12 from [0:inf);
    parameter real w_u6 = 24e-12 from [0:inf);
    parameter real w_b0 = 0.75e-12 from [0:inf);
    parameter real w_b1 = 1.5e-12 from [0:inf);
    parameter real w_b2 = 3e-12 from [0:inf);
    parameter real w_b3 = 6e-12 from [0:inf);
    parameter real w_b4 = 12e-12 from [0:inf);
    parameter real g_u1 = 1.0 from (0:inf);
    parameter real g_u2 = 1.0 from (0:inf);
    parameter real g_u3 = 1.0 from (0:inf);
    parameter real g_u4 = 1.0 from (0:inf);
    parameter real g_u5 = 1.0 from (0:inf);
    parameter real g_u6 = 1.0 from (0:inf);
    parameter real g_u7 = 1.0 from (0:inf);
    parameter real vdd = 1.8 from (0:inf);
    parameter real sharpness = 4.0 from (0:inf);
    parameter real edge_guard = 1e-4 from (0:0.25);
    parameter real phase0 = 0.0 from [0:1);

    // phase is held in cycles on a capacitor-like state of cscale farads a volt
    real cscale, gleak;
    real tap, units_on, gain, load, run, period, position, cycles, ahead, target;

    analog begin
        cscale = 1e-12;
        gleak = 1e-16;

        tap = V(tap_count);
        // the bits' gain runs straight between whole counts of units, so a unit line's edge moves it smoothly
        units_on = (V(ft0) + V(ft1) + V(ft2) + V(ft3) + V(ft4) + V(ft5) + V(ft6)) / vdd;
        gain = 1.0 + (g_u1 - 1.0) * min(max(units_on, 0.0), 1.0)
             + (g_u2 - g_u1) * min(max(units_on - 1.0, 0.0), 1.0)
             + (g_u3 - g_u2) * min(max(units_on - 2.0, 0.0), 1.0)
             + (g_u4 - g_u3) * min(max(units_on - 3.0, 0.0), 1.0)
             + (g_u5 - g_u4) * min(max(units_on - 4.0, 0.0), 1.0)
             + (g_u6 - g_u5) * min(max(units_on - 5.0, 0.0), 1.0)
             + (g_u7 - g_u6) * min(max(units_on - 6.0, 0.0), 1.0);
        load = (w_u0 * V(ft0) + w_u1 * V(ft1) + w_u2 * V(ft2) + w_u3 * V(ft3) + w_u4 * V(ft4)
              + w_u5 * V(ft5) + w_u6 * V(ft6)
              + gain * (w_b0 * V(fb0) + w_b1 * V(fb1) + w_b2 * V(fb2) + w_b3 * V(fb3) + w_b4 * V(fb4))) / vdd;
        run = min(max(V(en) / vdd, 0.0), 1.0);

        period = 2.0 * (tap * t_cell + t_0) + tap2 * tap * tap + tap3 * tap * tap * tap
               + (1.0 + tapfine * tap + tapfine2 * tap * tap) * load;

        I(phase) <+ cscale * ddt(V(phase)) + gleak * V(phase) - cscale * run / period;

        // rising edges sit at phase k + 1/4, falling at k + 3/4
        position = V(phase) + phase0;
        V(ck) <+ 0.5 * vdd * (1.0 - tanh(sharpness * cos(2.0 * `M_PI * position)));

        // land a time point on the next edge, so the bridge sees it without a step of delay
        cycles = position - 0.25;
        ahead = 0.5 * floor(2.0 * cycles) + 0.5 - cycles;
        if (ahead < edge_guard)
            ahead = ahead + 0.5;
        if (run > 0.5) begin
            target = ahead * period / run;
            $bound_step(target);
        end
    end
endmodule
