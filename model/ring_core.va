`include "disciplines.vams"

module ring_core(vreg, vss, offset, run, excess);
    inout vreg, vss;
    input offset, run;
    inout excess;
    electrical vreg, vss, offset, run, excess;

    // ring frequency of the forced band at three supplies, measured by the ring bench
    parameter real v_low = 1.3, v_mid = 1.4, v_high = 1.5;
    parameter real f_low = 700e6 from (0:inf);
    parameter real f_mid = 800e6 from (0:inf);
    parameter real f_high = 900e6 from (0:inf);

    parameter real i_mid = 1e-3 from [0:inf);      // pass-device current at v_mid
    parameter real c_ring = 1e-12 from [0:inf);    // ring capacitance on vreg
    parameter real ratio = 16 from (0:inf);
    parameter real f_ref = 50e6 from (0:inf);
    parameter real c_phase = 1e-9 from (0:inf);    // scales the excess-phase node to small currents

    real a, b, c, x, span_high, span_low, log_f, f, v;

    analog begin
        // ln f is the parabola through the three points inside the table and runs on straight beyond
        span_high = v_high - v_mid;
        span_low = v_mid - v_low;
        a = ln(f_mid);
        c = ((ln(f_high) - a) / span_high + (ln(f_low) - a) / span_low) / (span_high + span_low);
        b = (ln(f_high) - a) / span_high - c * span_high;
        v = V(vreg, vss);
        x = v - v_mid;
        if (x > span_high)
            log_f = a + b * span_high + c * span_high * span_high + (b + 2 * c * span_high) * (x - span_high);
        else if (x < -span_low)
            log_f = a - b * span_low + c * span_low * span_low + (b - 2 * c * span_low) * (x + span_low);
        else
            log_f = a + b * x + c * x * x;
        f = exp(min(log_f, 25.0)) * (1 + V(offset));

        // the ring draws its charge per cycle from vreg, so its current follows f times vreg
        I(vreg, vss) <+ i_mid * f / f_mid * max(v, 0.0) / v_mid + c_ring * ddt(v);

        // excess phase of the divided clock in cycles, integrated only while run is high
        I(excess, vss) <+ c_phase * (ddt(V(excess, vss)) - V(run) * (f / ratio - f_ref)) + 1e-12 * V(excess, vss);
    end
endmodule
