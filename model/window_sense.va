`include "disciplines.vams"

module window_sense(vdd, vss, pd, vctrl, vmid, iwin, high_side, low_side, high_state, low_state);
    inout vdd, vss, pd, vctrl, vmid, iwin, high_side, low_side, high_state, low_state;
    electrical vdd, vss, pd, vctrl, vmid, iwin, high_side, low_side, high_state, low_state;

    parameter real v_mid = 1.4;
    parameter real delta = 12e-3 from [0:inf);     // half-width of the window
    parameter real offset_high = 0.0;
    parameter real offset_low = 0.0;
    parameter real hysteresis = 0.0 from [0:inf);
    parameter real rmid = 100 from (0:inf);
    parameter real gwin = 10e-6 from (0:inf);      // diode sink for iwin
    parameter real width = 0.01 from (0:inf);
    parameter real sharpness = 0.2e-3 from (0:inf);

    real enable, trip_high, trip_low;

    analog begin
        enable = 0.5 - 0.5 * tanh((V(pd, vss) - 0.5 * V(vdd, vss)) / width);

        I(vmid, vss) <+ (V(vmid, vss) - enable * v_mid) / rmid;
        I(iwin, vss) <+ gwin * V(iwin, vss);

        // thresholds
        // A set flag releases a full hysteresis inside its trip point.
        trip_high = delta + offset_high + hysteresis * (0.5 - min(max(V(high_state), 0.0), 1.0));
        trip_low = delta + offset_low + hysteresis * (0.5 - min(max(V(low_state), 0.0), 1.0));
        V(high_side) <+ 0.5 + 0.5 * tanh((V(vctrl, vmid) - trip_high) / sharpness);
        V(low_side) <+ 0.5 + 0.5 * tanh((-V(vctrl, vmid) - trip_low) / sharpness);
    end
endmodule
