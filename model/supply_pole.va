`include "disciplines.vams"
`include "constants.vams"

module supply_pole(vctrl, vreg, vss);
    inout vctrl, vreg, vss;
    electrical vctrl, vreg, vss;

    parameter real pole = 40e6 from (0:inf);      // Hz
    parameter real cload = 1e-12 from (0:inf);

    analog begin
        I(vreg, vss) <+ cload * ddt(V(vreg, vss)) + 2 * `M_PI * pole * cload * V(vreg, vctrl);
    end
endmodule
