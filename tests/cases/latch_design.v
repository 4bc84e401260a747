// ------------------------------------------------------------------------
// latch_design.v  A gated input held by a level latch
// ------------------------------------------------------------------------

module latch_design (
    input      a,
    input      b,
    input      enable,
    output reg held
);

    always @*
        if (enable)
            held = a & b;

endmodule
