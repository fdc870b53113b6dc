`include "disciplines.vams"

module filter_ladder(vcp, vctrl, zero);
    inout vcp, vctrl, zero;
    electrical vcp, vctrl, zero;

    parameter real r1 = 11e3 from (0:inf);
    parameter real c1 = 40e-12 from (0:inf);
    parameter real c2 = 1.3e-12 from (0:inf);
    parameter real r3 = 10e3 from (0:inf);
    parameter real c3 = 0.4e-12 from (0:inf);
    parameter real gleak = 1e-12 from [0:inf);

    analog begin
        I(vcp, zero) <+ V(vcp, zero) / r1;
        I(zero) <+ c1 * ddt(V(zero));
        I(vcp) <+ c2 * ddt(V(vcp)) + gleak * V(vcp);
        I(vcp, vctrl) <+ V(vcp, vctrl) / r3;
        I(vctrl) <+ c3 * ddt(V(vctrl));
    end
endmodule
