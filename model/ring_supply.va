`include "disciplines.vams"

module ring_supply(vdd, vss, gate, vreg, band5, band4, band3, band2, band1, band0, fcontrol);
    inout vdd, vss, gate, vreg, band5, band4, band3, band2, band1, band0, fcontrol;
    electrical vdd, vss, gate, vreg, band5, band4, band3, band2, band1, band0, fcontrol;

    // pass device and ring load
    parameter real pass_gm = 10e-3 from (0:inf);
    parameter real pass_vt = 0.4;
    parameter real pass_knee = 0.05 from (0:inf);
    parameter real ring_g = 1.43e-3 from (0:inf);
    parameter real ring_c = 0.5e-12 from (0:inf);

    // frequency law
    parameter real f_zero = 1.06e9 from (0:inf);    // band code 0 at v_mid
    parameter real w5 = 0.41, w4 = 0.21, w3 = 0.10, w2 = 0.052, w1 = 0.026, w0 = 0.013;
    parameter real kv_zero = 1.1;
    parameter real kv5 = 0.0, kv4 = 0.0, kv3 = 0.0, kv2 = 0.0, kv1 = 0.0, kv0 = 0.0;
    parameter real v_mid = 1.4;
    parameter real f_floor = 0.1e9 from (0:inf);
    parameter real width = 0.01 from (0:inf);
    parameter real scale = 1e-9 from (0:inf);       // fcontrol volts per hertz
    parameter real average = 0.3e-9 from (0:inf);   // supply averaging of the ring

    real b5, b4, b3, b2, b1, b0, lnf, kv, f;

    analog begin
        I(vdd, vreg) <+ pass_gm * pass_knee * ln(1.0 + exp(min(V(vdd, gate) - pass_vt, 40.0 * pass_knee) / pass_knee));
        I(vreg, vss) <+ ring_g * V(vreg, vss) + ring_c * ddt(V(vreg, vss));

        // band bits
        b5 = 0.5 + 0.5 * tanh((V(band5, vss) - 0.5 * V(vdd, vss)) / width);
        b4 = 0.5 + 0.5 * tanh((V(band4, vss) - 0.5 * V(vdd, vss)) / width);
        b3 = 0.5 + 0.5 * tanh((V(band3, vss) - 0.5 * V(vdd, vss)) / width);
        b2 = 0.5 + 0.5 * tanh((V(band2, vss) - 0.5 * V(vdd, vss)) / width);
        b1 = 0.5 + 0.5 * tanh((V(band1, vss) - 0.5 * V(vdd, vss)) / width);
        b0 = 0.5 + 0.5 * tanh((V(band0, vss) - 0.5 * V(vdd, vss)) / width);

        lnf = ln(f_zero) - (w5 * b5 + w4 * b4 + w3 * b3 + w2 * b2 + w1 * b1 + w0 * b0);
        kv = kv_zero + kv5 * b5 + kv4 * b4 + kv3 * b3 + kv2 * b2 + kv1 * b1 + kv0 * b0;
        f = exp(lnf) * (1.0 + kv * (V(vreg, vss) - v_mid));

        // The ring follows its supply's mean over a stage or two. Averaging here also keeps the
        // supply ripple of a transistor load out of d_osc, which integrates its input step by step.
        I(fcontrol) <+ V(fcontrol) - scale * max(f, f_floor);
        I(fcontrol) <+ average * ddt(V(fcontrol));
    end
endmodule
