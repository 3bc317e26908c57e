// PutRailBuffer macromodel

`include "disciplines.vams"

`define SLOW_OR_FAST(given, slow, fast) ((given) >= 0 ? (given) : (mode == 0 ? (slow) : (fast)))

module putrail(inp, inn, out, vdd, vss);
    inout inp, inn, out, vdd, vss;
    electrical inp, inn, out, vdd, vss;
    electrical n1, x;

    // Leave a parameter negative to take the mode's own value
    (* type="instance" *) parameter integer mode = 0 from [0:1];
    (* type="instance" *) parameter real gm1 = -1;
    (* type="instance" *) parameter real gm1_low = -1;
    (* type="instance" *) parameter real gm1_high = -1;
    (* type="instance" *) parameter real tau = -1;
    (* type="instance" *) parameter real tau_low = -1;
    (* type="instance" *) parameter real tau_high = -1;
    (* type="instance" *) parameter real r1 = -1;
    (* type="instance" *) parameter real c1 = -1;
    (* type="instance" *) parameter real c1_low = -1;
    (* type="instance" *) parameter real c1_high = -1;
    (* type="instance" *) parameter real knee_low = -1;
    (* type="instance" *) parameter real knee_high = -1;
    (* type="instance" *) parameter real cc = -1;
    (* type="instance" *) parameter real rz = -1;
    (* type="instance" *) parameter real gm2 = -1;
    (* type="instance" *) parameter real go2 = -1;
    (* type="instance" *) parameter real imax = -1;
    (* type="instance" *) parameter real vlow = -1;
    (* type="instance" *) parameter real vhigh = -1;
    (* type="instance" *) parameter real iq = -1;

    // Clamp knees are a few mV wide and stiff beyond, so they leave the
    // small-signal response untouched inside the swing.
    localparam real clamp_width = 1e-3;
    localparam real clamp_conductance = 1.0;
    localparam real internal_width = 10e-3;
    localparam real internal_conductance = 1e-3;
    localparam real split_width = 1e-9;
    localparam real knee_width = 0.1;

    real gm1_used, r1_used, c1_used, cc_used, rz_used, gm2_used, go2_used;
    real imax_used, vlow_used, vhigh_used, iq_used, tau_used;
    real supply, first, second, drive, sink, common, near_low, near_high;

    analog function real softplus;
        input value;
        real value;
        begin
            softplus = max(value, 0.0) + ln(1.0 + exp(-abs(value)));
        end
    endfunction

    analog function real logistic;
        input value;
        real value;
        begin
            logistic = 0.5 * (1.0 + tanh(0.5 * value));
        end
    endfunction

    // Blend the mid-supply value towards its plateau near each rail
    analog function real plateaus;
        input middle, low, high, near_low, near_high;
        real middle, low, high, near_low, near_high;
        begin
            plateaus = max(middle + (low - middle) * near_low + (high - middle) * near_high, 0.0);
        end
    endfunction

    analog begin
        // Pick the mode's set, as the model bench fits it at tt
        gm1_used = `SLOW_OR_FAST(gm1, 1.249e-05, 5.323e-05);
        r1_used = `SLOW_OR_FAST(r1, 2.444e+09, 3.303e+08);
        c1_used = `SLOW_OR_FAST(c1, 3.821e-12, 3.065e-12);
        cc_used = `SLOW_OR_FAST(cc, 3.484e-12, 3.484e-12);
        rz_used = max(`SLOW_OR_FAST(rz, 1.498e+04, 1.498e+04), 1e-3);
        gm2_used = `SLOW_OR_FAST(gm2, 2.162e-05, 6.603e-05);
        go2_used = `SLOW_OR_FAST(go2, 1.483e-06, 5.992e-06);
        imax_used = max(`SLOW_OR_FAST(imax, 9.166e-07, 3.555e-06), 1e-15);
        vlow_used = `SLOW_OR_FAST(vlow, 0.00477, 0.001907);
        vhigh_used = `SLOW_OR_FAST(vhigh, 0.001813, 0.0009063);
        iq_used = `SLOW_OR_FAST(iq, 4.779e-06, 2.277e-05);

        // Measure from mid-supply
        supply = V(vdd, vss);

        // Weigh the input common mode against the knee at each rail
        common = (V(inp, vss) + V(inn, vss)) / 2;
        near_low = logistic((`SLOW_OR_FAST(knee_low, 0.6316, 0.6361) - common) / knee_width);
        near_high = logistic((common - supply + `SLOW_OR_FAST(knee_high, 0.5754, 0.5097)) / knee_width);
        gm1_used = plateaus(gm1_used, `SLOW_OR_FAST(gm1_low, 8.759e-06, 3.166e-05),
                            `SLOW_OR_FAST(gm1_high, 1.271e-05, 5.167e-05), near_low, near_high);
        c1_used = plateaus(c1_used, `SLOW_OR_FAST(c1_low, 1.019e-24, 1.099e-21),
                           `SLOW_OR_FAST(c1_high, 2.062e-12, 1.472e-12), near_low, near_high);
        tau_used = plateaus(`SLOW_OR_FAST(tau, 4.312e-07, 2.142e-07), `SLOW_OR_FAST(tau_low, 5.712e-07, 1.486e-07),
                            `SLOW_OR_FAST(tau_high, 4.53e-07, 1.733e-07), near_low, near_high);
        first = V(n1, vss) - supply / 2;
        second = V(out, vss) - supply / 2;

        // Sink the input stage's current from n1, so that out follows inp
        I(n1, vss) <+ imax_used * tanh(gm1_used * V(inp, inn) / imax_used);

        // Lead it by tau through a feed-forward capacitance. Its factor
        // multiplies ddt rather than sitting inside it, so the common mode
        // couples nothing through it, and it stays outside the tanh, so a
        // fast edge meets a capacitor and not a differentiator node.
        I(n1, vss) <+ gm1_used * tau_used * ddt(V(inp, inn));

        // Load n1 with R1, C1 and a clamp to the rails
        I(n1, vss) <+ first / r1_used + c1_used * ddt(first);
        I(n1, vss) <+ internal_conductance * internal_width
            * (softplus((V(n1, vss) - supply) / internal_width)
               - softplus(-V(n1, vss) / internal_width));

        // Join n1 to out through Cc and Rz
        I(n1, x) <+ cc_used * ddt(V(n1, x));
        I(x, out) <+ V(x, out) / rz_used;

        // Drive out with gm2 and go2, clamped near the rails
        drive = gm2_used * first + go2_used * second
            + clamp_conductance * clamp_width
              * (softplus((V(out, vss) - supply + vhigh_used) / clamp_width)
                 - softplus((vlow_used - V(out, vss)) / clamp_width));

        // Split the drive into a source from vdd and a sink to vss
        sink = (drive + sqrt(drive * drive + split_width * split_width)) / 2;
        I(out, vss) <+ sink;
        I(vdd, out) <+ sink - drive;

        // Draw the quiescent current
        I(vdd, vss) <+ iq_used;
    end
endmodule
