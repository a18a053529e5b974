// ---------------------------------------------------------------------------
// hr_ctrl.sv   request latches, test sequencer and core clock gate
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module hr_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        cs,
    input  logic        we,
    input  logic [3:0]  addr,
    input  logic [15:0] din,
    input  logic [3:0]  trim,
    input  logic        tm_start,
    input  logic [7:0]  tm_wait,
    input  logic        tm_inv,
    input  logic [15:0] dout,
    output logic        tm_busy,
    output logic        tm_done,
    output logic        tm_pass,
    output logic        tm_err,
    output logic [15:0] row,
    output logic        wen,
    output logic        ren,
    output logic [15:0] wdata,
    output logic [4:0]  tap,
    output logic        core_clk
);

    // -----------------------------------------------------------------------
    // Reset synchroniser
    // -----------------------------------------------------------------------
    logic [1:0] rst_sync;
    logic       rst_ok;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};

    assign rst_ok = rst_sync[1];

    // -----------------------------------------------------------------------
    // Sequencer state
    // -----------------------------------------------------------------------
    typedef enum logic [1:0] {IDLE, RUN, SETTLE} state_t;

    localparam int ROWS       = 16;
    localparam int SETTLE_CYC = 5;

    state_t      state;
    logic        polarity;        // stored level under test in this pass
    logic        second_pass;
    logic [14:0] count;           // cycles since the first write of the pass
    logic [14:0] hold;            // tm_wait x 100 cycles
    logic        inverse;
    logic        failed;
    logic [2:0]  settle;

    logic        seq_wen, seq_ren;
    logic [3:0]  seq_row;
    logic [15:0] seq_data;

    // read pipeline: scheduled, in flight, compared
    logic        read_sched;
    logic        read_live;
    logic [15:0] expect_sched, expect_live;

    function automatic logic [15:0] pattern(input logic [3:0] r, input logic inv);
        pattern = (r[0] ^ inv) ? 16'h5555 : 16'haaaa;
    endfunction

    // hold = 100 x tm_wait, as shifts
    logic [14:0] hold_next;
    assign hold_next = ({7'd0, tm_wait} << 6) + ({7'd0, tm_wait} << 5)
                     + ({7'd0, tm_wait} << 2);

    logic [14:0] read_index;
    assign read_index = count - hold;

    // -----------------------------------------------------------------------
    // Sequencer clock gate
    // -----------------------------------------------------------------------
    // Outside a test run every sequencer register holds its value, so its
    // clock stops there. In normal operation only the reset synchroniser,
    // the request latches and the two gates see clk.
    logic seq_clk, seq_clk_en;

    assign seq_clk_en = tm_start || (state != IDLE);

    hr_clkgate seq_gate (
        .clk    (clk),
        .enable (seq_clk_en),
        .gclk   (seq_clk)
    );

    always_ff @(posedge seq_clk or negedge rst_ok) begin
        if (!rst_ok) begin
            state        <= IDLE;
            polarity     <= 1'b1;
            second_pass  <= 1'b0;
            count        <= '0;
            hold         <= '0;
            inverse      <= 1'b0;
            failed       <= 1'b0;
            settle       <= '0;
            seq_wen      <= 1'b0;
            seq_ren      <= 1'b0;
            seq_row      <= '0;
            seq_data     <= '0;
            read_sched   <= 1'b0;
            read_live    <= 1'b0;
            expect_sched <= '0;
            expect_live  <= '0;
            tm_done      <= 1'b0;
            tm_pass      <= 1'b0;
            tm_err       <= 1'b0;
        end else begin
            read_live   <= read_sched;
            expect_live <= expect_sched;
            read_sched  <= 1'b0;
            seq_wen     <= 1'b0;
            seq_ren     <= 1'b0;

            // compare the read of the cycle before, bits of the tested level only
            if (read_live) begin
                for (int b = 0; b < 16; b++)
                    if (expect_live[b] == polarity && dout[b] != polarity)
                        failed <= 1'b1;
            end

            case (state)
                IDLE: begin
                    if (tm_start) begin
                        if (tm_wait == 8'd0) begin
                            tm_err <= 1'b1;
                        end else begin
                            state       <= RUN;
                            tm_err      <= 1'b0;
                            tm_done     <= 1'b0;
                            tm_pass     <= 1'b0;
                            failed      <= 1'b0;
                            polarity    <= 1'b1;
                            second_pass <= 1'b0;
                            inverse     <= tm_inv;
                            hold        <= hold_next;
                            count       <= '0;
                        end
                    end
                end

                RUN: begin
                    count <= count + 15'd1;

                    if (count < ROWS) begin
                        seq_wen  <= 1'b1;
                        seq_row  <= count[3:0];
                        seq_data <= pattern(count[3:0], inverse);
                    end else if (count >= hold && read_index < ROWS) begin
                        seq_ren      <= 1'b1;
                        seq_row      <= read_index[3:0];
                        read_sched   <= 1'b1;
                        expect_sched <= pattern(read_index[3:0], inverse);
                    end else if (read_index == ROWS + 1) begin
                        // last read compared two cycles after it was scheduled
                        count <= '0;
                        if (second_pass) begin
                            state  <= SETTLE;
                            settle <= '0;
                        end else begin
                            second_pass <= 1'b1;
                            polarity    <= 1'b0;
                        end
                    end
                end

                SETTLE: begin
                    settle <= settle + 3'd1;
                    if (settle == SETTLE_CYC - 1) begin
                        state   <= IDLE;
                        tm_done <= 1'b1;
                        tm_pass <= !failed;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    assign tm_busy = (state != IDLE);

    // -----------------------------------------------------------------------
    // Tap arithmetic
    // -----------------------------------------------------------------------
    // tap[4:0] is the string tap minus 14; code c sits at tap 15 + c, and the
    // guard moves one tap up for an expected 0 and one down for an expected 1.
    logic [4:0] trim_tap, guard_tap;
    assign trim_tap  = {1'b0, trim} + 5'd1;
    assign guard_tap = polarity ? {1'b0, trim} : {1'b0, trim} + 5'd2;

    // -----------------------------------------------------------------------
    // Request decode and core-input latches, open while clk is low
    // -----------------------------------------------------------------------
    logic [15:0] next_data;
    logic [3:0]  next_addr, addr_held;
    logic        next_wen, next_ren;
    logic [4:0]  next_tap;

    always_comb begin
        if (state == RUN) begin
            next_wen  = seq_wen;
            next_ren  = seq_ren;
            next_addr = seq_row;
            next_data = seq_data;
            next_tap  = guard_tap;
        end else if (tm_busy) begin
            next_wen  = 1'b0;
            next_ren  = 1'b0;
            next_addr = 4'd0;
            next_data = 16'd0;
            next_tap  = trim_tap;
        end else begin
            next_wen  = cs && we;
            next_ren  = cs && !we;
            next_addr = addr;
            next_data = din;
            next_tap  = trim_tap;
        end
    end

    always_latch begin
        if (!rst_ok) begin
            wen <= 1'b0;
            ren <= 1'b0;
        end else if (!clk) begin
            wen <= next_wen;
            ren <= next_ren;
        end
    end

    // Outside a test run the tap follows the static trim code directly, so
    // its latches see no clock in normal operation. They load in the cycle
    // that takes tm_start as well, so the tap holds its value across that
    // edge and changes only while clk is low during a run.
    logic [4:0] run_tap;

    always_latch begin
        if (!rst_ok)
            run_tap <= trim_tap;
        else if (!clk && (tm_busy || tm_start))
            run_tap <= next_tap;
    end

    assign tap = tm_busy ? run_tap : trim_tap;

    // The address latches open only before an access and the data latches
    // only before a write, so a cycle clocks just the latches that it uses.
    // Their enables still close on the rising edge of clk.
    always_latch begin
        if (!rst_ok)
            addr_held <= 4'd0;
        else if (!clk && (next_wen || next_ren))
            addr_held <= next_addr;
    end

    always_latch begin
        if (!rst_ok)
            wdata <= 16'd0;
        else if (!clk && next_wen)
            wdata <= next_data;
    end

    // row decode behind the latches, so it too moves only while clk is low
    assign row = (wen || ren) ? (16'd1 << addr_held) : 16'd0;

    // -----------------------------------------------------------------------
    // Core clock gate
    // -----------------------------------------------------------------------
    // hr_core sees an edge only in a cycle with an access, so idle cycles and
    // test-mode waits move nothing in the core. The enable is latched while
    // clk is low, alongside the request latches, as in the kit's dlclkp.
    logic core_clk_en;

    assign core_clk_en = rst_ok && (next_wen || next_ren);

    hr_clkgate core_gate (
        .clk    (clk),
        .enable (core_clk_en),
        .gclk   (core_clk)
    );

endmodule
