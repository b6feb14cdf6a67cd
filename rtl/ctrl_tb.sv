`timescale 1ns/1ps
// Self-checking testbench of vc_ctrl clocked by the oscillator model.

module ctrl_tb;

    localparam logic [31:0] Seed = 32'h5EED_0C1A;
    localparam int Steps = 160;
    localparam int CyclesPerformance = 80;
    localparam int CyclesVoice = 20;
    localparam real CheckDelay = 5.0;      // ns after a CLK edge
    localparam real HoldAllowance = 1.0;   // ns for READY to fall after hold rises
    localparam real ReadyTimeout = 150e3;  // ns

    logic en;
    logic mode;
    logic clk;
    logic hold;
    logic modei;
    logic out;
    logic ready;
    wire  hold_dut;

    vitalclock oscillator (
        .en(en),
        .mode(mode),
        .clk(clk),
        .hold(hold),
        .modei(modei),
        .out(out)
    );

    // The model may drive hold high from time 0, before the reset processes of vc_ctrl wait for
    // its edge. The 1 ps delay turns that level into an edge that vc_ctrl sees.
    assign #0.001 hold_dut = hold;

    vc_ctrl dut (
        .clk(clk),
        .hold(hold_dut),
        .mode(modei),
        .ready(ready)
    );

    // RANDOM NUMBERS
    // 32-bit Galois LFSR (x^32 + x^22 + x^2 + x + 1), stepped 32 times a draw.
    logic [31:0] lfsr = Seed;

    function automatic int unsigned draw(input int unsigned range);
        for (int i = 0; i < 32; i++)
            lfsr = {1'b0, lfsr[31:1]} ^ (lfsr[0] ? 32'h8020_0003 : 32'h0);
        return lfsr % range;
    endfunction

    // FAILURES AND COVERAGE
    int failures = 0;
    int counts_after_hold [2];     // by mode
    int counts_after_change [2];   // by new mode
    int falls_on_change [2];       // READY high when a change was seen, by new mode
    int restarts [2];              // change seen while counting, by new mode
    int held_counts [2];           // hold entered while counting, by mode
    int falls_on_hold = 0;         // hold entered with READY high
    int held_mode_changes = 0;     // count after hold in a mode other than before hold
    int short_modei_pulses = 0;    // MODEI held one CLK period only
    int unseen_modei_pulses = 0;   // MODEI pulses between two rising CLK edges
    int modei_moves = 0;           // MODEI changes since the last rising CLK edge
    int mode_pulses = 0;           // MODE pulses shorter than a CLK period
    int en_pulses = 0;
    int clk_edges = 0;

    task automatic fail(input string what);
        failures++;
        if (failures <= 20)
            $display("FAIL at %0.3f ns: %s (READY %b, hold %b, MODEI %b)",
                     $realtime, what, ready, hold_dut, modei);
    endtask

    // REFERENCE
    // Rising CLK edges are numbered from hold's fall (the first is 1). A MODEI change is first
    // sampled at edge c, READY falls after edge c + 2 and rises after edge c + N - 1, N being
    // the new mode's cycles. After hold, READY rises after edge N, N for the mode sampled at
    // edge 1.
    int edge_index = 0;
    int count_start = 0;
    logic count_mode = 1'b0;
    logic [3:0] sampled = '0;   // MODEI at this edge and the three before
    logic expected = 1'b0;
    logic count_from_hold = 1'b0;
    logic mode_before_hold = 1'b0;

    function automatic int cycles(input logic performance);
        return performance ? CyclesPerformance : CyclesVoice;
    endfunction

    always @(posedge hold_dut) begin
        if (expected)
            falls_on_hold++;
        else if (edge_index > 0)
            held_counts[count_mode]++;
        mode_before_hold = count_mode;
        expected = 1'b0;
        edge_index = 0;
    end

    always @(modei) if (hold_dut === 1'b0) modei_moves++;

    always @(posedge clk) begin
        clk_edges++;
        if (hold_dut === 1'b0) begin
            if (edge_index > 0 && modei_moves >= 2 && modei == sampled[0])
                unseen_modei_pulses++;
            modei_moves = 0;
            edge_index++;
            sampled = {sampled[2:0], modei};
            if (edge_index == 1) begin
                count_start = 1;
                count_mode = modei;
                count_from_hold = 1'b1;
                if (modei != mode_before_hold)
                    held_mode_changes++;
            end
            if (edge_index >= 3 && sampled[0] != sampled[1] && sampled[1] != sampled[2])
                short_modei_pulses++;
            if (edge_index >= 4 && sampled[2] != sampled[3]) begin
                if (expected)
                    falls_on_change[sampled[2]]++;
                else if (edge_index - 2 > count_start)
                    restarts[sampled[2]]++;
                expected = 1'b0;
                count_start = edge_index - 2;
                count_mode = sampled[2];
                count_from_hold = 1'b0;
            end else if (!expected && edge_index - count_start + 1 >= cycles(count_mode)) begin
                expected = 1'b1;
                if (count_from_hold)
                    counts_after_hold[count_mode]++;
                else
                    counts_after_change[count_mode]++;
            end
        end
    end

    // CHECKS
    real last_rise = -1.0e9;
    real last_hold = -1.0e9;

    always @(posedge clk) begin
        last_rise = $realtime;
        #(CheckDelay);
        if (hold_dut === 1'b0 && ready !== expected)
            fail($sformatf("READY %0s after rising edge %0d of the count from edge %0d",
                           expected ? "low" : "high", edge_index - count_start + 1,
                           count_start));
    end

    always @(negedge clk) begin
        #(CheckDelay);
        if (hold_dut === 1'b0 && ready !== expected)
            fail("READY moved between rising CLK edges");
    end

    always @(posedge hold_dut) begin
        last_hold = $realtime;
        #(HoldAllowance);
        if (ready !== 1'b0)
            fail("READY not low after hold rose");
    end

    always @(ready) begin
        if ($realtime > 0.0) begin
            if (ready === 1'b1 && hold_dut !== 1'b0)
                fail("READY rose while hold was high");
            if ($realtime - last_rise > CheckDelay && $realtime - last_hold > HoldAllowance)
                fail("READY changed away from a rising CLK edge and from hold");
            if (ready !== 1'b0 && ready !== 1'b1)
                fail("READY unknown");
        end
    end

    always @(hold_dut) begin
        if ($realtime > 0.0 && hold_dut === 1'b1 && ready === 1'b1) begin
            #(HoldAllowance);
            if (hold_dut === 1'b1 && ready === 1'b1)
                fail("READY high while hold was high");
        end
    end

    // STIMULUS
    real period = 325.5;   // ns, updated from CLK

    real last_period_edge = -1.0;

    always @(posedge clk) begin
        if (last_period_edge > 0.0 && $realtime - last_period_edge < 5000.0)
            period = $realtime - last_period_edge;
        last_period_edge = $realtime;
    end

    task automatic wait_ns(input real time_ns);
        #(time_ns);
    endtask

    task automatic random_phase();
        wait_ns(real'(draw(32'd2000)) / 1000.0 * period);
    endtask

    task automatic wait_ready();
        real start;
        start = $realtime;
        while (ready !== 1'b1 && $realtime - start < ReadyTimeout)
            #(100.0);
        if (ready !== 1'b1)
            fail("READY never rose");
        repeat (draw(32'd6)) @(posedge clk);
    endtask

    task automatic change_and_settle();
        random_phase();
        mode = ~mode;
        wait_ready();
    endtask

    task automatic change_mid_count();
        random_phase();
        mode = ~mode;
        repeat (draw(32'd30)) @(posedge clk);
    endtask

    task automatic short_mode_pulse();
        random_phase();
        mode = ~mode;
        mode_pulses++;
        wait_ns(2.0 + real'(draw(32'd1000)) / 1000.0 * period);
        mode = ~mode;
        wait_ready();
    endtask

    task automatic en_pulse();
        random_phase();
        en = 1'b0;
        en_pulses++;
        if (draw(32'd2) == 0)
            wait_ns(5.0 + real'(draw(32'd2000)));
        else
            wait_ns(5.0 + real'(draw(32'd20000)));
        if (draw(32'd3) == 0)
            mode = ~mode;
        wait_ns(real'(draw(32'd300)));
        en = 1'b1;
        if (draw(32'd3) == 0) begin
            wait_ns(real'(draw(32'd4000)));
            mode = ~mode;
        end
        wait_ready();
    endtask

    initial begin
        en = 1'b1;   // power-up with EN high
        mode = 1'b1;
        wait_ready();

        for (int step = 0; step < Steps; step++) begin
            case (draw(32'd10))
                0, 1:    change_and_settle();
                2, 3, 4: change_mid_count();
                5, 6:    short_mode_pulse();
                default: en_pulse();
            endcase
        end
        wait_ready();

        // COVERAGE
        $display("counts after hold: performance %0d, voice-detect %0d",
                 counts_after_hold[1], counts_after_hold[0]);
        $display("counts after a MODEI change: to performance %0d, to voice-detect %0d",
                 counts_after_change[1], counts_after_change[0]);
        $display("READY falls on a MODEI change: to performance %0d, to voice-detect %0d",
                 falls_on_change[1], falls_on_change[0]);
        $display("counts restarted by a MODEI change: to performance %0d, to voice-detect %0d",
                 restarts[1], restarts[0]);
        $display("counts stopped by hold: performance %0d, voice-detect %0d",
                 held_counts[1], held_counts[0]);
        $display("READY falls on hold: %0d", falls_on_hold);
        $display("counts after hold in a mode changed during hold: %0d", held_mode_changes);
        $display("MODEI pulses of one CLK period: %0d", short_modei_pulses);
        $display("MODEI pulses between two rising CLK edges, not seen: %0d", unseen_modei_pulses);
        $display("MODE pulses shorter than a CLK period: %0d, EN-low pulses: %0d",
                 mode_pulses, en_pulses);
        $display("rising CLK edges: %0d, simulated time: %0.1f us", clk_edges, $realtime / 1000.0);

        for (int m = 0; m < 2; m++) begin
            if (counts_after_hold[m] < 3)    fail("coverage: counts after hold");
            if (counts_after_change[m] < 3)  fail("coverage: counts after a change");
            if (falls_on_change[m] < 3)      fail("coverage: READY falls on a change");
            if (restarts[m] < 3)             fail("coverage: restarted counts");
            if (held_counts[m] < 1)          fail("coverage: counts stopped by hold");
        end
        if (falls_on_hold < 3)       fail("coverage: READY falls on hold");
        if (held_mode_changes < 3)   fail("coverage: mode changed during hold");
        if (short_modei_pulses < 3)  fail("coverage: MODEI pulses of one CLK period");

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
