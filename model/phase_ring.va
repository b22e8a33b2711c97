`include "disciplines.vams"
`include "constants.vams"

// A logistic rather than 0.5 + 0.5 tanh: OpenVAF compiles 2 * (0.5 + 0.5 * tanh(x)) as tanh(x).
`define BIT(node) (1.0 / (1.0 + exp(min(max((0.5 - V(node)) / width, -50.0), 50.0))))
`define BLEND(cold_value, room_value, hot_value) (cold * (cold_value) + room * (room_value) + hot * (hot_value))

module phase_ring(vreg, temp, band5, band4, band3, band2, band1, band0, n4, n3, n2, n1, n0, stop,
                  cosine, sine, divided, phase, slip, real_part, imaginary_part);
    inout vreg, temp, band5, band4, band3, band2, band1, band0, n4, n3, n2, n1, n0, stop;
    inout cosine, sine, divided, phase, slip, real_part, imaginary_part;
    electrical vreg, temp, band5, band4, band3, band2, band1, band0, n4, n3, n2, n1, n0, stop;
    electrical cosine, sine, divided, phase, slip;
    electrical real_part, imaginary_part;       // unit phasor of the excess phase

    parameter real f_ref = 50e6 from (0:inf);
    parameter real temp_cold = -40, temp_room = 27, temp_hot = 125;

    // ring period at V_mid in ns: code 0 and the added period of each band bit
    parameter real period_cold = 1.2, period_room = 1.2, period_hot = 1.2;
    parameter real step5_cold = 0, step5_room = 0, step5_hot = 0;
    parameter real step4_cold = 0, step4_room = 0, step4_hot = 0;
    parameter real step3_cold = 0, step3_room = 0, step3_hot = 0;
    parameter real step2_cold = 0, step2_room = 0, step2_hot = 0;
    parameter real step1_cold = 0, step1_room = 0, step1_hot = 0;
    parameter real step0_cold = 0, step0_room = 0, step0_hot = 0;

    // d(ln f)/dV at code 0 and its change with each band bit, 1/V
    parameter real kv_cold = 1, kv_room = 1, kv_hot = 1;
    parameter real kv5_cold = 0, kv5_room = 0, kv5_hot = 0;
    parameter real kv4_cold = 0, kv4_room = 0, kv4_hot = 0;
    parameter real kv3_cold = 0, kv3_room = 0, kv3_hot = 0;
    parameter real kv2_cold = 0, kv2_room = 0, kv2_hot = 0;
    parameter real kv1_cold = 0, kv1_room = 0, kv1_hot = 0;
    parameter real kv0_cold = 0, kv0_room = 0, kv0_hot = 0;

    parameter real bend_cold = 0, bend_room = 0, bend_hot = 0;        // d2(ln f)/dV2, 1/V^2
    parameter real vmid_cold = 1.4, vmid_room = 1.4, vmid_hot = 1.4;  // centre of the table

    parameter real width = 0.01 from (0:inf);
    parameter real settle = 50e-12 from (0:inf);       // phase pull while the divider is held
    parameter real restore = 1e8 from (0:inf);         // amplitude correction of the phasor, 1/s
    parameter real held_level = 0.2 from (0:inf);

    real t, cold, room, hot, b5, b4, b3, b2, b1, b0, m4, m3, m2, m1, m0, ratio, held;
    real period, kv, bend, x, f_ring, rate, omega, magnitude, re, im, divided_sine;

    analog begin
        // quadratic in temperature through the three fitted points
        t = min(max(V(temp), temp_cold), temp_hot);
        cold = (t - temp_room) * (t - temp_hot) / ((temp_cold - temp_room) * (temp_cold - temp_hot));
        room = (t - temp_cold) * (t - temp_hot) / ((temp_room - temp_cold) * (temp_room - temp_hot));
        hot = (t - temp_cold) * (t - temp_room) / ((temp_hot - temp_cold) * (temp_hot - temp_room));

        // band and ratio
        b5 = `BIT(band5); b4 = `BIT(band4); b3 = `BIT(band3);
        b2 = `BIT(band2); b1 = `BIT(band1); b0 = `BIT(band0);
        m4 = `BIT(n4); m3 = `BIT(n3); m2 = `BIT(n2); m1 = `BIT(n1); m0 = `BIT(n0);
        ratio = max(16 * m4 + 8 * m3 + 4 * m2 + 2 * m1 + m0, 1.0);
        held = min(max(V(stop), 0.0), 1.0);

        // ring frequency
        period = `BLEND(period_cold, period_room, period_hot)
               + b5 * `BLEND(step5_cold, step5_room, step5_hot)
               + b4 * `BLEND(step4_cold, step4_room, step4_hot)
               + b3 * `BLEND(step3_cold, step3_room, step3_hot)
               + b2 * `BLEND(step2_cold, step2_room, step2_hot)
               + b1 * `BLEND(step1_cold, step1_room, step1_hot)
               + b0 * `BLEND(step0_cold, step0_room, step0_hot);
        kv = `BLEND(kv_cold, kv_room, kv_hot)
           + b5 * `BLEND(kv5_cold, kv5_room, kv5_hot)
           + b4 * `BLEND(kv4_cold, kv4_room, kv4_hot)
           + b3 * `BLEND(kv3_cold, kv3_room, kv3_hot)
           + b2 * `BLEND(kv2_cold, kv2_room, kv2_hot)
           + b1 * `BLEND(kv1_cold, kv1_room, kv1_hot)
           + b0 * `BLEND(kv0_cold, kv0_room, kv0_hot);
        bend = `BLEND(bend_cold, bend_room, bend_hot);
        x = V(vreg) - `BLEND(vmid_cold, vmid_room, vmid_hot);
        f_ring = 1e9 / max(period, 0.01) * exp(min(max(kv * x + 0.5 * bend * x * x, -5.0), 5.0));

        // excess phase of the divided clock, reference cycles per second
        rate = (1.0 - held) * f_ring / ratio - f_ref;
        omega = 2 * `M_PI * rate;

        // The excess phase is carried as a unit phasor, so it stays bounded however many cycles
        // slip during the band search. While held, the divided phase is pulled onto a whole cycle.
        re = V(real_part);
        im = V(imaginary_part);
        magnitude = re * re + im * im;
        I(real_part) <+ 1e-9 * (ddt(re) + omega * im - restore * (1.0 - magnitude) * re
                                 - held * (V(cosine) - re) / settle);
        I(imaginary_part) <+ 1e-9 * (ddt(im) - omega * re - restore * (1.0 - magnitude) * im
                                      - held * (-V(sine) - im) / settle);

        // divided clock: rising where the whole divided phase crosses a cycle
        divided_sine = im * V(cosine) + re * V(sine);
        V(divided) <+ divided_sine + held_level * held;
        V(phase) <+ atan2(im, re) / (2 * `M_PI);
        V(slip) <+ rate / f_ref;
    end
endmodule
