`include "disciplines.vams"

module window_trip(vctrl, vmid, temp, high_state, low_state, high_side, low_side, vss);
    inout vctrl, vmid, temp, high_state, low_state, high_side, low_side, vss;
    electrical vctrl, vmid, temp, high_state, low_state, high_side, low_side, vss;

    parameter real temp_cold = -40, temp_room = 27, temp_hot = 125;
    parameter real vmid_cold = 1.4, vmid_room = 1.4, vmid_hot = 1.4;
    parameter real trip_high = 20e-3;          // rising trip of hi above vmid
    parameter real trip_low = 20e-3;           // falling trip of lo below vmid
    parameter real hysteresis = 1.5e-3 from [0:inf);
    parameter real sharpness = 0.1e-3 from (0:inf);
    parameter real rmid = 100 from (0:inf);

    real t, cold, room, hot, high, low;

    analog begin
        t = min(max(V(temp), temp_cold), temp_hot);
        cold = (t - temp_room) * (t - temp_hot) / ((temp_cold - temp_room) * (temp_cold - temp_hot));
        room = (t - temp_cold) * (t - temp_hot) / ((temp_room - temp_cold) * (temp_room - temp_hot));
        hot = (t - temp_cold) * (t - temp_room) / ((temp_hot - temp_cold) * (temp_hot - temp_room));
        I(vmid, vss) <+ (V(vmid, vss) - (cold * vmid_cold + room * vmid_room + hot * vmid_hot)) / rmid;

        // A set flag releases a full hysteresis inside its trip point.
        high = trip_high - hysteresis * min(max(V(high_state, vss), 0.0), 1.0);
        low = trip_low - hysteresis * min(max(V(low_state, vss), 0.0), 1.0);
        V(high_side, vss) <+ 0.5 + 0.5 * tanh((V(vctrl, vmid) - high) / sharpness);
        V(low_side, vss) <+ 0.5 + 0.5 * tanh((-V(vctrl, vmid) - low) / sharpness);
    end
endmodule
