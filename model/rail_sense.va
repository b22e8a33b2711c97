`include "disciplines.vams"

module rail_sense(out, in, rail, ref);
    inout out, in, rail, ref;
    electrical out, in, rail, ref;

    parameter real fraction = 0.5;
    parameter real width = 0.01 from (0:inf);

    analog begin
        V(out) <+ 0.5 + 0.5 * tanh((V(in, ref) - fraction * V(rail, ref)) / width);
    end
endmodule
