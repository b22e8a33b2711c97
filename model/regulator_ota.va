`include "disciplines.vams"

module regulator_ota(vdd, vss, pd, vctrl, vreg, gate);
    inout vdd, vss, pd, vctrl, vreg, gate;
    electrical vdd, vss, pd, vctrl, vreg, gate;

    parameter real gm = 36e-6 from (0:inf);
    parameter real cgate = 1e-12 from (0:inf);
    parameter real gain = 1e4 from (1:inf);
    parameter real gpd = 1e-3 from (0:inf);        // pull-up of the pass gate in power-down
    parameter real width = 0.01 from (0:inf);
    parameter real headroom = 0.05 from (0:inf);

    real off, drive;

    analog begin
        off = 0.5 + 0.5 * tanh((V(pd, vss) - 0.5 * V(vdd, vss)) / width);
        drive = (1.0 - off) * gm * V(vreg, vctrl);

        // output swing
        if (drive > 0.0)
            drive = drive * tanh(max(V(vdd, gate), 0.0) / headroom);
        else
            drive = drive * tanh(max(V(gate, vss), 0.0) / headroom);

        I(vss, gate) <+ drive;
        I(gate, vss) <+ (1.0 - off) * gm / gain * (V(gate, vss) - 0.5 * V(vdd, vss));
        I(gate, vss) <+ cgate * ddt(V(gate, vss));
        I(gate, vdd) <+ off * gpd * V(gate, vdd);
    end
endmodule
