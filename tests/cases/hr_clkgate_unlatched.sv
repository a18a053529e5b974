// ---------------------------------------------------------------------------
// hr_clkgate_unlatched.sv   deliberate test bug: gate without its latch
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module hr_clkgate (
    input  logic clk,
    input  logic enable,
    output logic gclk
);

    assign gclk = clk && enable;

endmodule
