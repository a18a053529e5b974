// ---------------------------------------------------------------------------
// hr_ctrl_cosim.sv   one-vector wrapper of hr_ctrl for d_cosim
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

// d_cosim maps the first node of each list to the top bit of the first
// port, so the concatenations below read in the order of the ngspice
// instance lists. The vectors are split in two because Icarus ports wider
// than 32 bits hang or scramble d_cosim in ngspice 45.
module hr_ctrl_cosim (
    input  logic [26:0] in_high,
    input  logic [26:0] in_low,
    output logic [21:0] out_high,
    output logic [21:0] out_low
);

    logic        clk, rst_n, cs, we, tm_start, tm_inv;
    logic [3:0]  addr, trim;
    logic [7:0]  tm_wait;
    logic [15:0] din, dout;

    logic        tm_busy, tm_done, tm_pass, tm_err, wen, ren;
    logic [15:0] row, wdata;
    logic [4:0]  tap;
    logic        core_clk;

    assign {clk, rst_n, cs, we, addr, din, trim, tm_start, tm_wait, tm_inv,
            dout} = {in_high, in_low};

    assign {out_high, out_low} = {tm_busy, tm_done, tm_pass, tm_err, row, wen, ren,
                      wdata, tap, core_clk};

    hr_ctrl ctrl (.*);

endmodule
