`include "disciplines.vams"

module charge_pump(vdd, vss, pd, preset, up, dn, vp, iwin);
    inout vdd, vss, pd, preset, up, dn, vp, iwin;
    electrical vdd, vss, pd, preset, up, dn, vp, iwin;

    parameter real icp = 22.5e-6 from (0:inf);
    parameter real window_share = 0.25 from [0:1];
    parameter real width = 0.01 from (0:inf);
    parameter real headroom = 0.1 from (0:inf);   // sources fade within this of a rail

    real enable, source, sink, mirror;

    analog begin
        // no pump current reaches the preset nodes
        enable = 1.0 / (1.0 + exp(min(max((V(pd, vss) - 0.5 * V(vdd, vss)) / width, -50.0), 50.0)))
               / (1.0 + exp(min(max((V(preset, vss) - 0.5 * V(vdd, vss)) / width, -50.0), 50.0)));
        source = 0.5 + 0.5 * tanh((V(up, vss) - 0.5 * V(vdd, vss)) / width);
        sink = 0.5 + 0.5 * tanh((V(dn, vss) - 0.5 * V(vdd, vss)) / width);

        // compliance
        source = source * tanh(max(V(vdd, vp), 0.0) / headroom);
        sink = sink * tanh(max(V(vp, vss), 0.0) / headroom);
        mirror = tanh(max(V(vdd, iwin), 0.0) / headroom);

        I(vdd, vp) <+ enable * icp * source;
        I(vp, vss) <+ enable * icp * sink;
        I(vdd, iwin) <+ enable * window_share * icp * mirror;
    end
endmodule
