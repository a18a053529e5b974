// ---------------------------------------------------------------------------
// hr_clkgate.sv   latch-based clock gate, dlclkp style
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module hr_clkgate (
    input  logic clk,
    input  logic enable,
    output logic gclk
);

    logic enable_latched;

    always_latch
        if (!clk) enable_latched <= enable;

    assign gclk = clk && enable_latched;

endmodule
