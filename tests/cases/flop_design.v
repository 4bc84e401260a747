// ------------------------------------------------------------------------
// flop_design.v  A flip-flop no lpflow cell can map
// ------------------------------------------------------------------------

module flop_design (
    input      clock,
    input      a,
    input      sleep,
    output reg held
);

    always @(posedge clock)
        held <= a | sleep;

endmodule
