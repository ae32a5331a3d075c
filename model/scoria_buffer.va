// scoria-buffer behavioural model

`include "disciplines.vams"

module scoria_buffer_va(in, samp, trim3, trim2, trim1, trim0, en, vdd, vss);
    inout in, samp, trim3, trim2, trim1, trim0, en, vdd, vss;
    electrical in, samp, trim3, trim2, trim1, trim0, en, vdd, vss;
    electrical wake;

    // levels that the polynomials are written about
    parameter real vin_ref = 0.25;
    parameter real vout_ref = 0.44;

    // trim pin threshold width, and the conductance that holds samp on its equation
    parameter real bit_width = 0.02 from (0:inf);
    parameter real gout = 1e-3 from (0:inf);

    // power-down
    // wake_time runs from en rising, with the reference present, until the output
    // follows again. The 3.8 us is the wakeup bench at tt on the extracted macro
    // (8.8 us from en, less the 5 us by which the reference trails en there).
    parameter real wake_time = 3.8e-6 from (0:inf);
    parameter real sleep_time = 20e-9 from (0:inf);
    parameter real gout_off = 1e-9 from (0:inf);

    // transfer y(x) = sum of ai x^i, x = V(in) - vin_ref, with ai = ai_0 + ai_1 code + ai_2 code^2
    parameter real a0_0 = 0.44;
    parameter real a0_1 = 0.0;
    parameter real a0_2 = 0.0;
    parameter real a1_0 = 0.73;
    parameter real a1_1 = 0.0;
    parameter real a1_2 = 0.0;
    parameter real a2_0 = 0.0;
    parameter real a2_1 = 0.0;
    parameter real a2_2 = 0.0;
    parameter real a3_0 = 0.0;
    parameter real a3_1 = 0.0;
    parameter real a3_2 = 0.0;
    parameter real a4_0 = 0.0;
    parameter real a4_1 = 0.0;
    parameter real a4_2 = 0.0;
    parameter real a5_0 = 0.0;
    parameter real a5_1 = 0.0;
    parameter real a5_2 = 0.0;

    // time constant tau(u) = sum of ti u^i in s, u = V(samp) - vout_ref
    parameter real t0_0 = 450e-12;
    parameter real t0_1 = 0.0;
    parameter real t0_2 = 0.0;
    parameter real t1_0 = 0.0;
    parameter real t1_1 = 0.0;
    parameter real t1_2 = 0.0;
    parameter real t2_0 = 0.0;
    parameter real t2_1 = 0.0;
    parameter real t2_2 = 0.0;
    parameter real t3_0 = 0.0;
    parameter real t3_1 = 0.0;
    parameter real t3_2 = 0.0;

    // input capacitance cin(x) = sum of ci x^i in F
    parameter real c0_0 = 95e-15;
    parameter real c0_1 = 0.0;
    parameter real c0_2 = 0.0;
    parameter real c1_0 = 0.0;
    parameter real c1_1 = 0.0;
    parameter real c1_2 = 0.0;
    parameter real c2_0 = 0.0;
    parameter real c2_1 = 0.0;
    parameter real c2_2 = 0.0;

    analog function real quadratic;
        input c0, c1, c2, code;
        real c0, c1, c2, code;
        quadratic = c0 + code * (c1 + code * c2);
    endfunction

    analog function real bit;
        input level, high, width;
        real level, high, width;
        bit = 0.5 * (1.0 + tanh((level - 0.5 * high) / width));
    endfunction

    // wake state at which the output reconnects, and the width of that step
    localparam real wake_level = 0.5;
    localparam real wake_width = 0.01;

    real code, enable, charge_time, weight, x, u, target, tau, cin;

    analog begin
        // code from the pins, threshold at half the high level
        code = 8.0 * bit(V(trim3, vss), V(vdd, vss), bit_width)
             + 4.0 * bit(V(trim2, vss), V(vdd, vss), bit_width)
             + 2.0 * bit(V(trim1, vss), V(vdd, vss), bit_width)
             + bit(V(trim0, vss), V(vdd, vss), bit_width);

        // wake state, charging towards 1 with en high and falling quickly with en low
        enable = bit(V(en, vss), V(vdd, vss), bit_width);
        charge_time = wake_time / ln(1.0 / (1.0 - wake_level));
        I(wake) <+ gout * (charge_time * ddt(V(wake)) - enable * (1.0 - V(wake))
                           + (1.0 - enable) * V(wake) * charge_time / sleep_time);
        weight = 0.5 * (1.0 + tanh((V(wake) - wake_level) / wake_width));

        x = V(in, vss) - vin_ref;
        u = V(samp, vss) - vout_ref;

        target = quadratic(a0_0, a0_1, a0_2, code)
               + x * (quadratic(a1_0, a1_1, a1_2, code)
               + x * (quadratic(a2_0, a2_1, a2_2, code)
               + x * (quadratic(a3_0, a3_1, a3_2, code)
               + x * (quadratic(a4_0, a4_1, a4_2, code)
               + x * quadratic(a5_0, a5_1, a5_2, code)))));

        tau = quadratic(t0_0, t0_1, t0_2, code)
            + u * (quadratic(t1_0, t1_1, t1_2, code)
            + u * (quadratic(t2_0, t2_1, t2_2, code)
            + u * quadratic(t3_0, t3_1, t3_2, code)));

        cin = quadratic(c0_0, c0_1, c0_2, code)
            + x * (quadratic(c1_0, c1_1, c1_2, code)
            + x * quadratic(c2_0, c2_1, c2_2, code));

        // input charge, cin(x) dV(in)/dt
        I(in, vss) <+ cin * ddt(V(in, vss));

        // pole, tau(u) dV(samp)/dt = y(x) - V(samp) while connected
        // Only the conductance falls with en low. The charge term stays, so samp holds
        // its level, with gout_off as its leakage towards y(x).
        I(samp, vss) <+ (gout_off + (gout - gout_off) * weight) * (V(samp, vss) - target)
                      + gout * tau * ddt(V(samp, vss));
    end
endmodule
