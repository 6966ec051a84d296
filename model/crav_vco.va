// Behavioural model of the CRAV oscillator, its LO buffer and its test path.

`include "constants.vams"
`include "disciplines.vams"

module crav_vco(VDD, VSS, VTUNE, LO_P, LO_N, DIV_CLK);
    inout VDD, VSS, VTUNE, LO_P, LO_N, DIV_CLK;
    electrical VDD, VSS, VTUNE, LO_P, LO_N, DIV_CLK;
    electrical phase;

    // cubic Hermite segment between (x0, y0) and (x1, y1) with end slopes d0, d1
    analog function real hermite;
        input x, x0, x1, y0, y1, d0, d1;
        real x, x0, x1, y0, y1, d0, d1;
        real h, s;
        begin
            h = x1 - x0;
            s = (x - x0) / h;
            hermite = (2 * s * s * s - 3 * s * s + 1) * y0
                    + (s * s * s - 2 * s * s + s) * h * d0
                    + (3 * s * s - 2 * s * s * s) * y1
                    + (s * s * s - s * s) * h * d1;
        end
    endfunction

    // Fritsch-Butland slope at an inner knot, zero where the data turn
    analog function real inner_slope;
        input h0, h1, s0, s1;
        real h0, h1, s0, s1;
        real w0, w1;
        begin
            w0 = 2 * h1 + h0;
            w1 = h1 + 2 * h0;
            if (s0 * s1 <= 0)
                inner_slope = 0;
            else
                inner_slope = (w0 + w1) / (w0 / s0 + w1 / s1);
        end
    endfunction

    // three-point slope at an end knot, limited so the end segment stays monotone
    analog function real end_slope;
        input h0, h1, s0, s1;
        real h0, h1, s0, s1;
        real d;
        begin
            d = ((2 * h0 + h1) * s0 - h0 * s1) / (h0 + h1);
            if (d * s0 <= 0)
                d = 0;
            else if (s0 * s1 <= 0 && abs(d) > abs(3 * s0))
                d = 3 * s0;
            end_slope = d;
        end
    endfunction

    // Shape-preserving cubic through six knots (x1 < ... < x6). Outside the
    // knots the value is held at the end knot's, so a tuning voltage past the
    // table never extrapolates.
    analog function real table6;
        input x, x1, x2, x3, x4, x5, x6, y1, y2, y3, y4, y5, y6;
        real x, x1, x2, x3, x4, x5, x6, y1, y2, y3, y4, y5, y6;
        real h1, h2, h3, h4, h5, s1, s2, s3, s4, s5;
        real d1, d2, d3, d4, d5, d6;
        begin
            h1 = x2 - x1;
            h2 = x3 - x2;
            h3 = x4 - x3;
            h4 = x5 - x4;
            h5 = x6 - x5;
            s1 = (y2 - y1) / h1;
            s2 = (y3 - y2) / h2;
            s3 = (y4 - y3) / h3;
            s4 = (y5 - y4) / h4;
            s5 = (y6 - y5) / h5;
            d1 = end_slope(h1, h2, s1, s2);
            d2 = inner_slope(h1, h2, s1, s2);
            d3 = inner_slope(h2, h3, s2, s3);
            d4 = inner_slope(h3, h4, s3, s4);
            d5 = inner_slope(h4, h5, s4, s5);
            d6 = end_slope(h5, h4, s5, s4);
            if (x <= x1)
                table6 = y1;
            else if (x < x2)
                table6 = hermite(x, x1, x2, y1, y2, d1, d2);
            else if (x < x3)
                table6 = hermite(x, x2, x3, y2, y3, d2, d3);
            else if (x < x4)
                table6 = hermite(x, x3, x4, y3, y4, d3, d4);
            else if (x < x5)
                table6 = hermite(x, x4, x5, y4, y5, d4, d5);
            else if (x < x6)
                table6 = hermite(x, x5, x6, y5, y6, d5, d6);
            else
                table6 = y6;
        end
    endfunction

    // tuning voltage at each knot (V)
    parameter real vtune1 = 0.1;
    parameter real vtune2 = 0.3;
    parameter real vtune3 = 0.5;
    parameter real vtune4 = 0.7;
    parameter real vtune5 = 0.9;
    parameter real vtune6 = 1.1;

    // oscillation frequency (Hz)
    parameter real freq1 = 23e9 from (0:inf);
    parameter real freq2 = 23e9 from (0:inf);
    parameter real freq3 = 23e9 from (0:inf);
    parameter real freq4 = 23e9 from (0:inf);
    parameter real freq5 = 23e9 from (0:inf);
    parameter real freq6 = 23e9 from (0:inf);

    // differential LO peak at LO_P, LO_N (V)
    parameter real amplitude1 = 0.5 from [0:inf);
    parameter real amplitude2 = 0.5 from [0:inf);
    parameter real amplitude3 = 0.5 from [0:inf);
    parameter real amplitude4 = 0.5 from [0:inf);
    parameter real amplitude5 = 0.5 from [0:inf);
    parameter real amplitude6 = 0.5 from [0:inf);

    // current from VDD (A)
    parameter real current1 = 7.6e-3 from [0:inf);
    parameter real current2 = 7.6e-3 from [0:inf);
    parameter real current3 = 7.6e-3 from [0:inf);
    parameter real current4 = 7.6e-3 from [0:inf);
    parameter real current5 = 7.6e-3 from [0:inf);
    parameter real current6 = 7.6e-3 from [0:inf);

    // 0 holds LO_P and LO_N at VDD while the divided clock keeps running
    parameter integer lo_on = 1 from [0:1];

    // divider ratio of the test path
    parameter real ratio = 64 from (0:inf);

    // scale of the phase equation (s), which keeps its current near 0.1 A
    parameter real tau = 1e-12 from (0:inf);

    real vtune, freq, amplitude, current, started;

    analog begin
        vtune = V(VTUNE, VSS);
        freq = table6(vtune, vtune1, vtune2, vtune3, vtune4, vtune5, vtune6,
                      freq1, freq2, freq3, freq4, freq5, freq6);
        amplitude = table6(vtune, vtune1, vtune2, vtune3, vtune4, vtune5, vtune6,
                           amplitude1, amplitude2, amplitude3, amplitude4, amplitude5, amplitude6);
        current = table6(vtune, vtune1, vtune2, vtune3, vtune4, vtune5, vtune6,
                        current1, current2, current3, current4, current5, current6);

        // Phase in radians, d(phase)/dt = 2 pi f. It starts at zero in the
        // operating point, where $abstime is zero, and the leak of 1e-3 per
        // second only gives the node a DC path. The phase grows without
        // bound, which is safe because its equation is linear: each Newton
        // step solves it exactly and the integrators are exact for a ramp,
        // so the solver's relative tolerance on a node of 1e4 rad costs no
        // phase.
        started = $abstime > 0 ? 1.0 : 0.0;
        I(phase) <+ tau * ddt(V(phase));
        I(phase) <+ -tau * `M_TWO_PI * freq * started;
        I(phase) <+ 1e-3 * tau * V(phase);

        // LO in antiphase about VDD, the buffer drains' common mode. The
        // cosine starts a quarter cycle late so that LO_P and LO_N sit at VDD
        // in the operating point, since a differential step there would
        // charge the mixer's coupling capacitors.
        if (lo_on) begin
            V(LO_P, VDD) <+ 0.5 * amplitude * cos(V(phase) - `M_PI_2);
            V(LO_N, VDD) <+ -0.5 * amplitude * cos(V(phase) - `M_PI_2);
        end else begin
            V(LO_P, VDD) <+ 0;
            V(LO_N, VDD) <+ 0;
        end

        // divided clock, rail to rail, low in the operating point
        V(DIV_CLK, VSS) <+ 0.5 * V(VDD, VSS) * (1 - cos(V(phase) / ratio));

        I(VDD, VSS) <+ current;
    end
endmodule
