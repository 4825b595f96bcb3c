// Varline gain cell, behavioural

`include "constants.vams"
`include "disciplines.vams"

module varline_cell(in, out, gnd);
    inout in, out, gnd;
    electrical in, out, gnd;
    electrical lag;

    // transconductance and its limit
    parameter real gm = 40e-3 from (0:inf);
    parameter real isat = 4e-3 from (0:inf);

    // transit delay of the transconductance, as a first-order lag
    parameter real tau = 1e-12 from [0:inf);

    // input and output admittance
    parameter real gin = 0.0;
    parameter real cin = 50e-15 from [0:inf);
    parameter real gout = 0.0;
    parameter real cout = 50e-15 from [0:inf);

    analog begin
        // lag node: one ohm against tau farads, so V(lag) follows V(in) after tau
        I(lag, gnd) <+ V(lag, gnd) - V(in, gnd);
        I(lag, gnd) <+ ddt(tau * V(lag, gnd));

        // collector current drawn from the output, compressed by tanh
        I(out, gnd) <+ isat * tanh(gm * V(lag, gnd) / isat);

        // base side and collector side admittance
        I(in, gnd) <+ gin * V(in, gnd) + ddt(cin * V(in, gnd));
        I(out, gnd) <+ gout * V(out, gnd) + ddt(cout * V(out, gnd));
    end
endmodule
