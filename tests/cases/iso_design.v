// ------------------------------------------------------------------------
// iso_design.v  Isolation clamps and a keep-alive clock buffer
// ------------------------------------------------------------------------

module iso_design (
    input  a,
    input  sleep,
    input  b,
    input  sleep_b,
    input  clock,
    output clamped_high,
    output clamped_low,
    output clock_kept
);

    assign clamped_high = a | sleep;
    assign clamped_low  = b & sleep_b;

    // Pg pins are not ports of the Verilog model
    sky130_fd_sc_hd__lpflow_clkbufkapwr_2 keep (
        .A (clock),
        .X (clock_kept)
    );

endmodule
