`include "disciplines.vams"

module vco_phase(vctrl, psi);
    inout vctrl, psi;
    electrical vctrl, psi;

    parameter real fc = 2.9375e9 from (0:inf);
    parameter real f0 = 2.9375e9 from (0:inf);
    parameter real k1 = 1e9;
    parameter real k2 = 0;
    parameter real vfit = 0.6;
    parameter real cpin = 15e-15 from [0:inf);

    // psi in oscillator cycles is held on a 1 nF node, so its charge current is
    // 1e-9 times the frequency error and stays within a few amperes
    parameter real cpsi = 1e-9 from (0:inf);

    real dv, frequency;

    analog begin
        dv = V(vctrl) - vfit;
        frequency = f0 + k1 * dv + k2 * dv * dv;
        I(vctrl) <+ cpin * ddt(V(vctrl));
        I(psi) <+ cpsi * ddt(V(psi)) - cpsi * (frequency - fc);
    end
endmodule
