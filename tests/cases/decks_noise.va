// noise stand-ins for the dco_noise deck test, compiled with OpenVAF by the test

`include "constants.vams"
`include "disciplines.vams"

// a noise current and nothing else
module standin_noise(d, s);
    inout d, s;
    electrical d, s;
    parameter real flicker = 0 from [0:inf);
    parameter real white = 0 from [0:inf);
    analog begin
        I(d, s) <+ 0;
        I(d, s) <+ flicker_noise(flicker, 1, "flicker");
        I(d, s) <+ white_noise(white, "white");
    end
endmodule

// a resistor whose thermal noise is scaled by loud, 1 for 4kT/R
module standin_resistor(p, n);
    inout p, n;
    electrical p, n;
    (* type="instance" *) parameter real r = 1k from (0:inf);
    (* type="instance" *) parameter real loud = 1 from [0:inf);
    analog begin
        I(p, n) <+ V(p, n) / r;
        I(p, n) <+ white_noise(loud * 4 * `P_K * $temperature / r, "thermal");
    end
endmodule
