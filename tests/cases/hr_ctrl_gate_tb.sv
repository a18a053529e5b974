// ---------------------------------------------------------------------------
// hr_ctrl_gate_tb.sv   core clock gate of hr_ctrl, self-checking
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module hr_ctrl_gate_tb;

    localparam real HALF = 10.0;

    logic        clk = 1'b0, rst_n = 1'b1;
    logic        cs = 1'b0, we = 1'b0, tm_start = 1'b0, tm_inv = 1'b0;
    logic [3:0]  addr = '0, trim = 4'd8;
    logic [7:0]  tm_wait = 8'd1;
    logic [15:0] din = '0, dout = '0;

    logic        tm_busy, tm_done, tm_pass, tm_err, wen, ren, core_clk;
    logic [15:0] row, wdata;
    logic [4:0]  tap;

    hr_ctrl dut (.*);

    always #HALF clk = ~clk;

    // -----------------------------------------------------------------------
    // Checks
    // -----------------------------------------------------------------------
    int checks = 0, failures = 0;

    task automatic check(input logic ok, input string what);
        checks++;
        if (ok !== 1'b1) begin
            failures++;
            if (failures <= 20) $display("FAIL at %0.1f ns: %s", $realtime, what);
        end
    endtask

    // ---------------------------------------------------------------------
    // Pulse shape
    // ---------------------------------------------------------------------
    // Every rise of core_clk must fall on a rising edge of clk (odd
    // multiples of HALF) and every fall on a falling edge (even multiples),
    // so each pulse is exactly one full high phase. Checking on any change
    // of core_clk also catches a rise during the low phase.
    realtime gate_rise = 0;
    int      pulses = 0;
    logic    reset_seen = 1'b0;

    function automatic logic on_edge(input realtime at, input logic rising);
        longint picoseconds, period;
        picoseconds = longint'(at * 1000.0);
        period = longint'(2.0 * HALF * 1000.0);
        on_edge = (picoseconds % period) == (rising ? period / 2 : 0);
    endfunction

    always @(core_clk) if (reset_seen) begin
        check(core_clk === 1'b0 || core_clk === 1'b1, "core_clk unknown");
        if (core_clk === 1'b1) begin
            pulses++;
            gate_rise = $realtime;
            check(clk === 1'b1 && on_edge($realtime, 1'b1),
                  "core_clk rose away from a rising clock edge");
        end else if (core_clk === 1'b0 && gate_rise > 0) begin
            check(clk === 1'b0 && on_edge($realtime, 1'b0),
                  "core_clk fell away from a falling clock edge");
            check($realtime - gate_rise == HALF, "core_clk pulse not full width");
        end
    end

    // ---------------------------------------------------------------------
    // Sequencer clock
    // ---------------------------------------------------------------------
    // It may pulse only from the cycle that takes tm_start to the end of
    // the run, so SoC traffic moves none of the sequencer's registers.
    int seq_pulses = 0;

    always @(posedge dut.seq_clk) if (reset_seen) seq_pulses++;

    // ---------------------------------------------------------------------
    // Cycle drivers
    // ---------------------------------------------------------------------
    // Inputs move in the low phase, as the SoC drives them; the core sees the
    // request at the next rising edge.
    task automatic request(input logic sel, input logic write,
                           input logic [3:0] where);
        @(negedge clk);
        #2;
        cs = sel; we = write; addr = where; din = {4{where}};
    endtask

    // One cycle after a request: did core_clk pulse, and was it an access
    task automatic edge_of(output logic pulsed, output logic access);
        int previous;
        previous = pulses;
        @(posedge clk);
        #1;
        pulsed = (pulses - previous) == 1 && core_clk === 1'b1;
        access = wen || ren;
    endtask

    task automatic soc_cycle(input logic sel, input logic write,
                             input logic [3:0] where);
        logic pulsed, access;
        request(sel, write, where);
        edge_of(pulsed, access);
        check(pulsed === sel, $sformatf("SoC cycle cs=%0b we=%0b: pulse %0b",
                                        sel, write, pulsed));
        check(access === sel, "latched request does not match cs");
    endtask

    // Inputs that move at several instants of the low phase and of the high
    // phase. Only the value in place at the rising edge may count, and only
    // the value of the low phase: a gate that is not latched would clip or
    // add a pulse when cs moves while clk is high.
    task automatic restless_cycle(input logic final_cs);
        int previous;
        @(negedge clk);
        #1   cs = 1'b1; we = 1'b1; addr = 4'd3;
        #2   cs = 1'b0;
        #2   cs = 1'b1; we = 1'b0;
        #1.5 addr = 4'd12;
        #1.5 we = 1'b1;
        #1.5 cs = final_cs; addr = 4'd5;
        previous = pulses;
        @(posedge clk);
        #0.5 check(core_clk === final_cs, "restless cycle: wrong gate level");
        #1.5 cs = !final_cs;
        #3   we = !we; addr = 4'd9;
        #3   cs = final_cs;
        #1.9 check(core_clk === final_cs, "restless cycle: gate level moved");
        check((pulses - previous) == (final_cs ? 1 : 0),
              $sformatf("restless cycle with cs=%0b: %0d pulses", final_cs,
                        pulses - previous));
    endtask

    // ---------------------------------------------------------------------
    // Test run
    // ---------------------------------------------------------------------
    // A SoC request is held up through the whole run, in the low phase of
    // every busy cycle, and must give no pulse: only the sequencer's 32
    // writes and 32 reads clock the core, none of its 100-cycle waits.
    task automatic test_run();
        logic pulsed, access;
        int   cycles = 0, writes = 0, reads = 0, stray = 0, missing = 0;
        int   seq_before;
        @(negedge clk);
        #2 tm_start = 1'b1;
        seq_before = seq_pulses;
        @(negedge clk);
        #2 tm_start = 1'b0;
        check(tm_busy === 1'b1, "test run did not start");
        check(seq_pulses - seq_before == 1,
              "sequencer clock did not take tm_start");
        while (tm_done !== 1'b1 && cycles < 400) begin
            request(tm_busy, cycles[0], cycles[3:0]);
            edge_of(pulsed, access);
            cycles++;
            if (pulsed && wen) writes++;
            if (pulsed && ren) reads++;
            if (pulsed && !access) stray++;
            if (!pulsed && access) missing++;
        end
        cs = 1'b0;
        // the loop counts from the second busy edge; the edge that takes
        // tm_start and the first busy edge come before it
        check(seq_pulses - seq_before == cycles + 2,
              $sformatf("%0d sequencer pulses in a run of %0d cycles",
                        seq_pulses - seq_before, cycles));
        check(tm_done === 1'b1, "test run did not finish within 400 cycles");
        check(cycles > 200, $sformatf("test run of only %0d cycles", cycles));
        check(writes == 32, $sformatf("%0d test writes clocked", writes));
        check(reads == 32, $sformatf("%0d test reads clocked", reads));
        check(stray == 0, $sformatf("%0d pulses without an access", stray));
        check(missing == 0, $sformatf("%0d accesses without a pulse", missing));
        $display("test run: %0d cycles, %0d writes, %0d reads clocked",
                 cycles, writes, reads);
    endtask

    // -----------------------------------------------------------------------
    // Sequence
    // -----------------------------------------------------------------------
    // The reset comes as a falling edge after time 0, since a level held
    // from time 0 triggers nothing.
    int seq_count;

    initial begin
        #1 rst_n = 1'b0;
        reset_seen = 1'b1;
        #0.1 check(core_clk === 1'b0, "core_clk not low in reset");
        repeat (3) begin
            @(posedge clk);
            #1 check(core_clk === 1'b0, "core_clk pulsed in reset");
        end
        @(negedge clk);
        #2 rst_n = 1'b1;
        repeat (3) soc_cycle(1'b0, 1'b0, 4'd0);
        check(!$isunknown(core_clk), "core_clk unknown after reset");
        check(!$isunknown(wen), "wen unknown after reset");
        check(!$isunknown(ren), "ren unknown after reset");

        // SoC requests among idle cycles
        soc_cycle(1'b1, 1'b1, 4'd2);
        soc_cycle(1'b0, 1'b1, 4'd2);
        soc_cycle(1'b1, 1'b0, 4'd2);
        soc_cycle(1'b1, 1'b1, 4'd15);
        soc_cycle(1'b1, 1'b0, 4'd15);
        soc_cycle(1'b0, 1'b0, 4'd0);
        soc_cycle(1'b0, 1'b0, 4'd0);
        soc_cycle(1'b1, 1'b0, 4'd7);

        // inputs moving through both phases
        restless_cycle(1'b1);
        restless_cycle(1'b0);
        restless_cycle(1'b1);
        restless_cycle(1'b0);
        soc_cycle(1'b0, 1'b0, 4'd0);

        check(seq_pulses == 0, $sformatf("%0d sequencer pulses before the run",
                                         seq_pulses));
        $display("sequencer clock before the run: %0d pulses", seq_pulses);

        test_run();
        seq_count = seq_pulses;
        soc_cycle(1'b0, 1'b0, 4'd0);
        soc_cycle(1'b1, 1'b0, 4'd1);
        soc_cycle(1'b1, 1'b1, 4'd3);
        soc_cycle(1'b0, 1'b0, 4'd0);
        check(seq_pulses == seq_count, $sformatf(
              "%0d sequencer pulses after the run", seq_pulses - seq_count));

        $display("gate checks %0d failures %0d", checks, failures);
        $finish;
    end

endmodule
