// ---------------------------------------------------------------------------
// hr_clkgate.sv   latch-based clock gate, dlclkp style
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module hr_clkgate (
    input  logic clk,
    input  logic enable,
    output logic gclk
);

`ifdef SYNTHESIS
    // the kit's gate cell, which the access bench also places
    sky130_fd_sc_hd__dlclkp_1 cell (
        .CLK  (clk),
        .GATE (enable),
        .GCLK (gclk)
    );
`else
    logic enable_latched;

    always_latch
        if (!clk) enable_latched <= enable;

    assign gclk = clk && enable_latched;
`endif

endmodule
