// Banded ring oscillator and divider
`include "disciplines.vams"
`include "constants.vams"

module ring_vco(vctrl, band2, band1, band0, div1, div0, en, reset, fb);
    input vctrl, band2, band1, band0, div1, div0, en, reset;
    output fb;
    electrical vctrl, band2, band1, band0, div1, div0, en, reset, fb;
    electrical lag;

    parameter real vdd = 0.7 from (0:inf);
    parameter real tau = 0 from [0:inf);
    parameter real tdiv = 0 from [0:inf);
    parameter real phase0 = -0.25;
    parameter real sharpness = 40 from (0:inf);
    parameter real tfine = 0.5e-12 from (0:inf);
    parameter real tcoarse = 100e-12 from (0:inf);

    // vctrl knots, shared by every band
    parameter real v0 = 0.0, v1 = 0.1, v2 = 0.2, v3 = 0.3, v4 = 0.4, v5 = 0.5;
    parameter real v6 = 0.6, v7 = 0.7, v8 = 0.8, v9 = 0.9, v10 = 1.0, v11 = 1.1;

    // frequency (Hz) and slope (Hz/V) of each band at the knots
    parameter real f0_0 = 1e9, f0_1 = 1e9, f0_2 = 1e9, f0_3 = 1e9, f0_4 = 1e9, f0_5 = 1e9;
    parameter real f0_6 = 1e9, f0_7 = 1e9, f0_8 = 1e9, f0_9 = 1e9, f0_10 = 1e9, f0_11 = 1e9;
    parameter real s0_0 = 0, s0_1 = 0, s0_2 = 0, s0_3 = 0, s0_4 = 0, s0_5 = 0;
    parameter real s0_6 = 0, s0_7 = 0, s0_8 = 0, s0_9 = 0, s0_10 = 0, s0_11 = 0;
    parameter real f1_0 = 1e9, f1_1 = 1e9, f1_2 = 1e9, f1_3 = 1e9, f1_4 = 1e9, f1_5 = 1e9;
    parameter real f1_6 = 1e9, f1_7 = 1e9, f1_8 = 1e9, f1_9 = 1e9, f1_10 = 1e9, f1_11 = 1e9;
    parameter real s1_0 = 0, s1_1 = 0, s1_2 = 0, s1_3 = 0, s1_4 = 0, s1_5 = 0;
    parameter real s1_6 = 0, s1_7 = 0, s1_8 = 0, s1_9 = 0, s1_10 = 0, s1_11 = 0;
    parameter real f2_0 = 1e9, f2_1 = 1e9, f2_2 = 1e9, f2_3 = 1e9, f2_4 = 1e9, f2_5 = 1e9;
    parameter real f2_6 = 1e9, f2_7 = 1e9, f2_8 = 1e9, f2_9 = 1e9, f2_10 = 1e9, f2_11 = 1e9;
    parameter real s2_0 = 0, s2_1 = 0, s2_2 = 0, s2_3 = 0, s2_4 = 0, s2_5 = 0;
    parameter real s2_6 = 0, s2_7 = 0, s2_8 = 0, s2_9 = 0, s2_10 = 0, s2_11 = 0;
    parameter real f3_0 = 1e9, f3_1 = 1e9, f3_2 = 1e9, f3_3 = 1e9, f3_4 = 1e9, f3_5 = 1e9;
    parameter real f3_6 = 1e9, f3_7 = 1e9, f3_8 = 1e9, f3_9 = 1e9, f3_10 = 1e9, f3_11 = 1e9;
    parameter real s3_0 = 0, s3_1 = 0, s3_2 = 0, s3_3 = 0, s3_4 = 0, s3_5 = 0;
    parameter real s3_6 = 0, s3_7 = 0, s3_8 = 0, s3_9 = 0, s3_10 = 0, s3_11 = 0;
    parameter real f4_0 = 1e9, f4_1 = 1e9, f4_2 = 1e9, f4_3 = 1e9, f4_4 = 1e9, f4_5 = 1e9;
    parameter real f4_6 = 1e9, f4_7 = 1e9, f4_8 = 1e9, f4_9 = 1e9, f4_10 = 1e9, f4_11 = 1e9;
    parameter real s4_0 = 0, s4_1 = 0, s4_2 = 0, s4_3 = 0, s4_4 = 0, s4_5 = 0;
    parameter real s4_6 = 0, s4_7 = 0, s4_8 = 0, s4_9 = 0, s4_10 = 0, s4_11 = 0;
    parameter real f5_0 = 1e9, f5_1 = 1e9, f5_2 = 1e9, f5_3 = 1e9, f5_4 = 1e9, f5_5 = 1e9;
    parameter real f5_6 = 1e9, f5_7 = 1e9, f5_8 = 1e9, f5_9 = 1e9, f5_10 = 1e9, f5_11 = 1e9;
    parameter real s5_0 = 0, s5_1 = 0, s5_2 = 0, s5_3 = 0, s5_4 = 0, s5_5 = 0;
    parameter real s5_6 = 0, s5_7 = 0, s5_8 = 0, s5_9 = 0, s5_10 = 0, s5_11 = 0;
    parameter real f6_0 = 1e9, f6_1 = 1e9, f6_2 = 1e9, f6_3 = 1e9, f6_4 = 1e9, f6_5 = 1e9;
    parameter real f6_6 = 1e9, f6_7 = 1e9, f6_8 = 1e9, f6_9 = 1e9, f6_10 = 1e9, f6_11 = 1e9;
    parameter real s6_0 = 0, s6_1 = 0, s6_2 = 0, s6_3 = 0, s6_4 = 0, s6_5 = 0;
    parameter real s6_6 = 0, s6_7 = 0, s6_8 = 0, s6_9 = 0, s6_10 = 0, s6_11 = 0;
    parameter real f7_0 = 1e9, f7_1 = 1e9, f7_2 = 1e9, f7_3 = 1e9, f7_4 = 1e9, f7_5 = 1e9;
    parameter real f7_6 = 1e9, f7_7 = 1e9, f7_8 = 1e9, f7_9 = 1e9, f7_10 = 1e9, f7_11 = 1e9;
    parameter real s7_0 = 0, s7_1 = 0, s7_2 = 0, s7_3 = 0, s7_4 = 0, s7_5 = 0;
    parameter real s7_6 = 0, s7_7 = 0, s7_8 = 0, s7_9 = 0, s7_10 = 0, s7_11 = 0;

    real b2, b1, b0, w0, w1, w2, w3, w4, w5, w6, w7;
    real g0, g1, g2, g3, g4, g5, g6, g7, g8, g9, g10, g11;
    real d0, d1, d2, d3, d4, d5, d6, d7, d8, d9, d10, d11;
    real vc, knot, width, low, high, low_slope, high_slope, t, freq, run, n, rate, phase, ahead;

    analog begin
        // weigh the bands by their bits
        // A band change mixes two tables only during the few picoseconds of the bit edges.
        b2 = min(max(V(band2) / vdd, 0), 1);
        b1 = min(max(V(band1) / vdd, 0), 1);
        b0 = min(max(V(band0) / vdd, 0), 1);
        w0 = (1 - b2) * (1 - b1) * (1 - b0);
        w1 = (1 - b2) * (1 - b1) * b0;
        w2 = (1 - b2) * b1 * (1 - b0);
        w3 = (1 - b2) * b1 * b0;
        w4 = b2 * (1 - b1) * (1 - b0);
        w5 = b2 * (1 - b1) * b0;
        w6 = b2 * b1 * (1 - b0);
        w7 = b2 * b1 * b0;

        // mix the knots
        g0 = w0 * f0_0 + w1 * f1_0 + w2 * f2_0 + w3 * f3_0
             + w4 * f4_0 + w5 * f5_0 + w6 * f6_0 + w7 * f7_0;
        g1 = w0 * f0_1 + w1 * f1_1 + w2 * f2_1 + w3 * f3_1
             + w4 * f4_1 + w5 * f5_1 + w6 * f6_1 + w7 * f7_1;
        g2 = w0 * f0_2 + w1 * f1_2 + w2 * f2_2 + w3 * f3_2
             + w4 * f4_2 + w5 * f5_2 + w6 * f6_2 + w7 * f7_2;
        g3 = w0 * f0_3 + w1 * f1_3 + w2 * f2_3 + w3 * f3_3
             + w4 * f4_3 + w5 * f5_3 + w6 * f6_3 + w7 * f7_3;
        g4 = w0 * f0_4 + w1 * f1_4 + w2 * f2_4 + w3 * f3_4
             + w4 * f4_4 + w5 * f5_4 + w6 * f6_4 + w7 * f7_4;
        g5 = w0 * f0_5 + w1 * f1_5 + w2 * f2_5 + w3 * f3_5
             + w4 * f4_5 + w5 * f5_5 + w6 * f6_5 + w7 * f7_5;
        g6 = w0 * f0_6 + w1 * f1_6 + w2 * f2_6 + w3 * f3_6
             + w4 * f4_6 + w5 * f5_6 + w6 * f6_6 + w7 * f7_6;
        g7 = w0 * f0_7 + w1 * f1_7 + w2 * f2_7 + w3 * f3_7
             + w4 * f4_7 + w5 * f5_7 + w6 * f6_7 + w7 * f7_7;
        g8 = w0 * f0_8 + w1 * f1_8 + w2 * f2_8 + w3 * f3_8
             + w4 * f4_8 + w5 * f5_8 + w6 * f6_8 + w7 * f7_8;
        g9 = w0 * f0_9 + w1 * f1_9 + w2 * f2_9 + w3 * f3_9
             + w4 * f4_9 + w5 * f5_9 + w6 * f6_9 + w7 * f7_9;
        g10 = w0 * f0_10 + w1 * f1_10 + w2 * f2_10 + w3 * f3_10
              + w4 * f4_10 + w5 * f5_10 + w6 * f6_10 + w7 * f7_10;
        g11 = w0 * f0_11 + w1 * f1_11 + w2 * f2_11 + w3 * f3_11
              + w4 * f4_11 + w5 * f5_11 + w6 * f6_11 + w7 * f7_11;
        d0 = w0 * s0_0 + w1 * s1_0 + w2 * s2_0 + w3 * s3_0
             + w4 * s4_0 + w5 * s5_0 + w6 * s6_0 + w7 * s7_0;
        d1 = w0 * s0_1 + w1 * s1_1 + w2 * s2_1 + w3 * s3_1
             + w4 * s4_1 + w5 * s5_1 + w6 * s6_1 + w7 * s7_1;
        d2 = w0 * s0_2 + w1 * s1_2 + w2 * s2_2 + w3 * s3_2
             + w4 * s4_2 + w5 * s5_2 + w6 * s6_2 + w7 * s7_2;
        d3 = w0 * s0_3 + w1 * s1_3 + w2 * s2_3 + w3 * s3_3
             + w4 * s4_3 + w5 * s5_3 + w6 * s6_3 + w7 * s7_3;
        d4 = w0 * s0_4 + w1 * s1_4 + w2 * s2_4 + w3 * s3_4
             + w4 * s4_4 + w5 * s5_4 + w6 * s6_4 + w7 * s7_4;
        d5 = w0 * s0_5 + w1 * s1_5 + w2 * s2_5 + w3 * s3_5
             + w4 * s4_5 + w5 * s5_5 + w6 * s6_5 + w7 * s7_5;
        d6 = w0 * s0_6 + w1 * s1_6 + w2 * s2_6 + w3 * s3_6
             + w4 * s4_6 + w5 * s5_6 + w6 * s6_6 + w7 * s7_6;
        d7 = w0 * s0_7 + w1 * s1_7 + w2 * s2_7 + w3 * s3_7
             + w4 * s4_7 + w5 * s5_7 + w6 * s6_7 + w7 * s7_7;
        d8 = w0 * s0_8 + w1 * s1_8 + w2 * s2_8 + w3 * s3_8
             + w4 * s4_8 + w5 * s5_8 + w6 * s6_8 + w7 * s7_8;
        d9 = w0 * s0_9 + w1 * s1_9 + w2 * s2_9 + w3 * s3_9
             + w4 * s4_9 + w5 * s5_9 + w6 * s6_9 + w7 * s7_9;
        d10 = w0 * s0_10 + w1 * s1_10 + w2 * s2_10 + w3 * s3_10
              + w4 * s4_10 + w5 * s5_10 + w6 * s6_10 + w7 * s7_10;
        d11 = w0 * s0_11 + w1 * s1_11 + w2 * s2_11 + w3 * s3_11
              + w4 * s4_11 + w5 * s5_11 + w6 * s6_11 + w7 * s7_11;

        // regulator pole on the control path
        I(lag) <+ V(lag) - V(vctrl);
        I(lag) <+ ddt(tau * V(lag));
        vc = max(V(lag), v0);

        // pick the segment
        if (vc <= v1) begin
            knot = v0; width = v1 - v0; low = g0; high = g1; low_slope = d0; high_slope = d1;
        end else if (vc <= v2) begin
            knot = v1; width = v2 - v1; low = g1; high = g2; low_slope = d1; high_slope = d2;
        end else if (vc <= v3) begin
            knot = v2; width = v3 - v2; low = g2; high = g3; low_slope = d2; high_slope = d3;
        end else if (vc <= v4) begin
            knot = v3; width = v4 - v3; low = g3; high = g4; low_slope = d3; high_slope = d4;
        end else if (vc <= v5) begin
            knot = v4; width = v5 - v4; low = g4; high = g5; low_slope = d4; high_slope = d5;
        end else if (vc <= v6) begin
            knot = v5; width = v6 - v5; low = g5; high = g6; low_slope = d5; high_slope = d6;
        end else if (vc <= v7) begin
            knot = v6; width = v7 - v6; low = g6; high = g7; low_slope = d6; high_slope = d7;
        end else if (vc <= v8) begin
            knot = v7; width = v8 - v7; low = g7; high = g8; low_slope = d7; high_slope = d8;
        end else if (vc <= v9) begin
            knot = v8; width = v9 - v8; low = g8; high = g9; low_slope = d8; high_slope = d9;
        end else if (vc <= v10) begin
            knot = v9; width = v10 - v9; low = g9; high = g10; low_slope = d9; high_slope = d10;
        end else begin
            knot = v10; width = v11 - v10; low = g10; high = g11; low_slope = d10; high_slope = d11;
        end

        // cubic Hermite within it
        t = (vc - knot) / width;
        freq = (2 * t * t * t - 3 * t * t + 1) * low + (t * t * t - 2 * t * t + t) * width * low_slope
             + (3 * t * t - 2 * t * t * t) * high + (t * t * t - t * t) * width * high_slope;
        freq = max(freq, 0);

        // divided phase, held while the divider is in reset
        run = min(max(V(en) / vdd, 0), 1) * (1 - min(max(V(reset) / vdd, 0), 1));
        n = 5 + 2 * min(max(V(div1) / vdd, 0), 1) + min(max(V(div0) / vdd, 0), 1);
        rate = run * freq / n;

        // shape fb from the phase
        // The divider delay enters as a phase lag at the present rate, because absdelay gives wrong results.
        phase = phase0 + idt(rate, 0) - rate * tdiv;
        V(fb) <+ 0.5 * vdd * (1 + tanh(sharpness * sin(`M_TWO_PI * phase))) * (1 - min(max(V(reset) / vdd, 0), 1));

        // shorten the step towards each rising edge
        // The bridges place an edge on the first time point past vdd/2, so the step there sets the PFD's error.
        ahead = (floor(phase) + 1 - phase) / max(rate, 1);
        $bound_step(min(max(0.8 * ahead, tfine), tcoarse));
    end
endmodule
