`include "disciplines.vams"

module rail_driver(out, level, rail, ref);
    inout out, level, rail, ref;
    electrical out, level, rail, ref;

    parameter real rout = 100 from (0:inf);

    real share;

    analog begin
        share = min(max(V(level), 0.0), 1.0);
        I(out, ref) <+ (V(out, ref) - share * V(rail, ref)) / rout;
    end
endmodule
