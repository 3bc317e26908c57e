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
    (* type="instance" *) parameter real r1 = -1;
    (* type="instance" *) parameter real c1 = -1;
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

    real gm1_used, r1_used, c1_used, cc_used, rz_used, gm2_used, go2_used;
    real imax_used, vlow_used, vhigh_used, iq_used;
    real supply, first, second, drive, sink;

    analog function real softplus;
        input value;
        real value;
        begin
            softplus = max(value, 0.0) + ln(1.0 + exp(-abs(value)));
        end
    endfunction

    analog begin
        // Pick the mode's set, as the model bench fits it at tt
        gm1_used = `SLOW_OR_FAST(gm1, 7.169e-6, 38.49e-6);
        r1_used = `SLOW_OR_FAST(r1, 1.697e9, 31.58e6);
        c1_used = `SLOW_OR_FAST(c1, 1e-15, 10.45e-12);
        cc_used = `SLOW_OR_FAST(cc, 3.484e-12, 3.484e-12);
        rz_used = max(`SLOW_OR_FAST(rz, 1.0, 11.11e3), 1e-3);
        gm2_used = `SLOW_OR_FAST(gm2, 53.23e-6, 928.5e-6);
        go2_used = `SLOW_OR_FAST(go2, 1.483e-6, 5.992e-6);
        imax_used = max(`SLOW_OR_FAST(imax, 539.3e-9, 2.641e-6), 1e-15);
        vlow_used = `SLOW_OR_FAST(vlow, 4.770e-3, 1.908e-3);
        vhigh_used = `SLOW_OR_FAST(vhigh, 1.813e-3, 0.906e-3);
        iq_used = `SLOW_OR_FAST(iq, 4.779e-6, 22.77e-6);

        // Measure from mid-supply
        supply = V(vdd, vss);
        first = V(n1, vss) - supply / 2;
        second = V(out, vss) - supply / 2;

        // Sink the input stage's current from n1, so that out follows inp
        I(n1, vss) <+ imax_used * tanh(gm1_used * V(inp, inn) / imax_used);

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
