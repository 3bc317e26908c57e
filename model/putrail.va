// PutRailBuffer macromodel

`include "disciplines.vams"

`define SLOW_OR_FAST(given, slow, fast) ((given) >= 0 ? (given) : (mode == 0 ? (slow) : (fast)))

module putrail(inp, inn, out, vdd, vss);
    inout inp, inn, out, vdd, vss;
    electrical inp, inn, out, vdd, vss;
    electrical gp, gn, x, lagged;

    // Leave a parameter negative to take the mode's own value
    (* type="instance" *) parameter integer mode = 0 from [0:1];
    (* type="instance" *) parameter real gm1 = -1;
    (* type="instance" *) parameter real gm1_low = -1;
    (* type="instance" *) parameter real gm1_high = -1;
    (* type="instance" *) parameter real lag = -1;
    (* type="instance" *) parameter real lag_low = -1;
    (* type="instance" *) parameter real lag_high = -1;
    (* type="instance" *) parameter real gf = -1;
    (* type="instance" *) parameter real gf_low = -1;
    (* type="instance" *) parameter real gf_high = -1;
    (* type="instance" *) parameter real r1 = -1;
    (* type="instance" *) parameter real c1 = -1;
    (* type="instance" *) parameter real knee_low = -1;
    (* type="instance" *) parameter real knee_high = -1;
    (* type="instance" *) parameter real cc = -1;
    (* type="instance" *) parameter real rz = -1;
    (* type="instance" *) parameter real gm2 = -1;
    (* type="instance" *) parameter real go2 = -1;
    (* type="instance" *) parameter real cout = -1;
    (* type="instance" *) parameter real isink = -1;
    (* type="instance" *) parameter real isource = -1;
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

    // The lagged node carries the input stage's current as 1 V per uA
    localparam real lag_scale = 1e6;
    localparam real exponent_limit = 8.0;

    real gm1_used, r1_used, c1_used, cc_used, rz_used, gm2_used, go2_used, cout_used, gf_used;
    real imax_used, vlow_used, vhigh_used, iq_used, lag_used, isink_used, isource_used;
    real supply, top, bottom, second, drive, sink, common, near_low, near_high, stage, shorted;
    real share, source_slope, sink_slope, drawn;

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

    // Hold an exponent below the limit, so that a node near a rail draws no
    // runaway current, and leave it unchanged well below
    analog function real limited;
        input value;
        real value;
        begin
            limited = exponent_limit - ln(1.0 + exp(exponent_limit - value));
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
        gm1_used = `SLOW_OR_FAST(gm1, 6.859e-06, 3.88e-05);
        r1_used = `SLOW_OR_FAST(r1, 9.624e+08, 9.658e+07);
        c1_used = `SLOW_OR_FAST(c1, 1.449e-12, 4.28e-13);
        cc_used = `SLOW_OR_FAST(cc, 3.484e-12, 3.484e-12);
        rz_used = max(`SLOW_OR_FAST(rz, 1.498e+04, 1.498e+04), 0.0);
        gm2_used = `SLOW_OR_FAST(gm2, 8.891e-05, 0.0003131);
        go2_used = `SLOW_OR_FAST(go2, 1.353e-06, 6.25e-06);
        cout_used = `SLOW_OR_FAST(cout, 8.508e-14, 1.515e-13);
        imax_used = max(`SLOW_OR_FAST(imax, 5.2e-07, 2.613e-06), 1e-15);
        vlow_used = `SLOW_OR_FAST(vlow, 0.004712, 0.00197);
        vhigh_used = `SLOW_OR_FAST(vhigh, 0.00183, 0.0009137);
        iq_used = `SLOW_OR_FAST(iq, 4.599e-06, 2.314e-05);

        // Measure from mid-supply
        supply = V(vdd, vss);

        // Weigh the input common mode against the knee at each rail
        common = (V(inp, vss) + V(inn, vss)) / 2;
        near_low = logistic((`SLOW_OR_FAST(knee_low, 0.6142, 0.6165) - common) / knee_width);
        near_high = logistic((common - supply + `SLOW_OR_FAST(knee_high, 0.4021, 0.4809)) / knee_width);
        gm1_used = plateaus(gm1_used, `SLOW_OR_FAST(gm1_low, 5.834e-06, 2.63e-05),
                            `SLOW_OR_FAST(gm1_high, 7.306e-06, 4.004e-05), near_low, near_high);
        lag_used = plateaus(`SLOW_OR_FAST(lag, 1.025e-07, 2.374e-08), `SLOW_OR_FAST(lag_low, 7.698e-08, 2.771e-08),
                            `SLOW_OR_FAST(lag_high, 1.277e-07, 3.069e-08), near_low, near_high);
        gf_used = plateaus(`SLOW_OR_FAST(gf, 9.927e-06, 2.537e-05), `SLOW_OR_FAST(gf_low, 3.13e-06, 1.268e-05),
                           `SLOW_OR_FAST(gf_high, 2.885e-05, 0.0005833), near_low, near_high);
        share = 0.5 * near_high;
        top = V(gp, vss) - supply / 2;
        bottom = V(gn, vss) - supply / 2;
        second = V(out, vss) - supply / 2;

        // Pass the input stage's current through the summing stage's lag.
        // The lag multiplies ddt from outside, so the common mode couples
        // nothing through it.
        I(lagged, vss) <+ (V(lagged, vss) + lag_used * ddt(V(lagged, vss))) / lag_scale
            - imax_used * tanh(gm1_used * V(inp, inn) / imax_used);

        // Sink it from gn and, once the N pair takes over, half of it from gp
        drawn = V(lagged, vss) / lag_scale;
        I(gp, vss) <+ share * drawn;
        I(gn, vss) <+ (1 - share) * drawn;

        // Load each node with half of R1 and C1 and a clamp to the rails
        I(gp, vss) <+ top / (2 * r1_used) + c1_used / 2 * ddt(top);
        I(gn, vss) <+ bottom / (2 * r1_used) + c1_used / 2 * ddt(bottom);
        I(gp, vss) <+ internal_conductance * internal_width
            * (softplus((V(gp, vss) - supply) / internal_width) - softplus(-V(gp, vss) / internal_width));
        I(gn, vss) <+ internal_conductance * internal_width
            * (softplus((V(gn, vss) - supply) / internal_width) - softplus(-V(gn, vss) / internal_width));

        // Join each node to out through half of Cc and Rz. With Rz at zero,
        // Cc goes to out itself and x only follows out, because a milliohm
        // in place of Rz stalls the step run.
        shorted = rz_used > 0 ? 0.0 : 1.0;
        I(gp, x) <+ (1 - shorted) * cc_used / 2 * ddt(V(gp, x));
        I(gn, x) <+ (1 - shorted) * cc_used / 2 * ddt(V(gn, x));
        I(gp, out) <+ shorted * cc_used / 2 * ddt(V(gp, out));
        I(gn, out) <+ shorted * cc_used / 2 * ddt(V(gn, out));
        I(x, out) <+ V(x, out) * (shorted > 0 ? internal_conductance : 1 / rz_used);

        // Floating pair in weak inversion. XMAP's current grows with gp and
        // XMAN's falls with gn, and the fold supplies their sum at
        // mid-supply, so each output device keeps a product with its own.
        isink_used = `SLOW_OR_FAST(isink, 2.349e-06, 1.285e-05);
        isource_used = `SLOW_OR_FAST(isource, 3.627e-06, 2.17e-05);
        sink_slope = gm2_used / isink_used;
        source_slope = gm2_used / isource_used;
        I(gp, gn) <+ gf_used * ((exp(limited(source_slope * top)) - 1) / source_slope
                                + (exp(limited(-sink_slope * bottom)) - 1) / sink_slope);

        // Output NMOS on gn and PMOS on gp
        stage = isink_used / 2 * (exp(limited(sink_slope * bottom)) - 1)
            - isource_used / 2 * (exp(limited(-source_slope * top)) - 1);

        // Drive out with the stage and go2, clamped near the rails
        drive = stage + go2_used * second
            + clamp_conductance * clamp_width
              * (softplus((V(out, vss) - supply + vhigh_used) / clamp_width)
                 - softplus((vlow_used - V(out, vss)) / clamp_width));
        I(out, vss) <+ cout_used * ddt(V(out, vss));

        // Split the drive into a source from vdd and a sink to vss
        sink = (drive + sqrt(drive * drive + split_width * split_width)) / 2;
        I(out, vss) <+ sink;
        I(vdd, out) <+ sink - drive;

        // Draw the quiescent current
        I(vdd, vss) <+ iq_used;
    end
endmodule
