`include "disciplines.vams"
`include "constants.vams"

module phase_pump(phase, slip, cosine, sine, shift, temp, gate, run, vp, vss);
    inout phase, slip, cosine, sine, shift, temp, gate, run, vp, vss;
    electrical phase, slip, cosine, sine, shift, temp, gate, run, vp, vss;

    parameter real f_ref = 50e6 from (0:inf);
    parameter real cp = 2.5e-12 from (0:inf);
    parameter real temp_cold = -40, temp_room = 27, temp_hot = 125;
    parameter real kpd_cold = 17e6, kpd_room = 17e6, kpd_hot = 17e6;    // V/s at the control line
    parameter real mismatch = 0.0;                 // (up - down) / mean
    parameter real offset = 0.0;                   // control line at zero error, V
    parameter real window = 2e-9 from (0:inf);     // length of the gate from the reference edge
    parameter real shift_unit = 1e-9 from (0:inf); // seconds of reference delay per volt

    real t, kpd, since, error, charge;

    analog begin
        t = min(max(V(temp), temp_cold), temp_hot);
        kpd = kpd_cold * (t - temp_room) * (t - temp_hot) / ((temp_cold - temp_room) * (temp_cold - temp_hot))
            + kpd_room * (t - temp_cold) * (t - temp_hot) / ((temp_room - temp_cold) * (temp_room - temp_hot))
            + kpd_hot * (t - temp_cold) * (t - temp_room) / ((temp_hot - temp_cold) * (temp_hot - temp_room));

        // The detector compares edges, but the excess phase keeps moving through the gate. It is taken
        // back to the reference edge along its own slip, with the time since the edge read from the grid.
        since = atan2(V(sine), V(cosine)) / (2 * `M_PI);
        error = -(V(phase) - V(slip) * since) / f_ref - V(shift) * shift_unit;

        // Late divided edges are corrected by the up current, early ones by the down current.
        charge = cp * kpd * (max(error, 0.0) * (1.0 + 0.5 * mismatch)
                             + min(error, 0.0) * (1.0 - 0.5 * mismatch)) + cp * offset;
        I(vss, vp) <+ min(max(V(gate, vss), 0.0), 1.0) * min(max(V(run, vss), 0.0), 1.0) * charge / window;
    end
endmodule
