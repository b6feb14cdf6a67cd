`timescale 1ns/1ps
// Reset testbench of vc_ctrl: READY must be known from the first hold onwards.

module ctrl_reset_tb;

    localparam real Period = 325.52;   // ns, 3.072 MHz
    localparam real CheckDelay = 5.0;  // ns after a CLK edge

    logic clk = 1'b0;
    logic hold;
    logic mode = 1'b1;
    logic clk_enable = 1'b0;
    logic ready;

    vc_ctrl dut (
        .clk(clk),
        .hold(hold),
        .mode(mode),
        .ready(ready)
    );

    always begin
        #(Period / 2.0);
        if (clk_enable)
            clk = ~clk;
    end

    // UNKNOWN OUTPUTS
    int samples = 0;
    int x_outputs = 0;
    int ready_rises = 0;
    logic checking = 1'b0;

    task automatic sample(input string where);
        samples++;
        if (ready !== 1'b0 && ready !== 1'b1) begin
            x_outputs++;
            if (x_outputs <= 20)
                $display("READY is %b at %0.3f ns (%s)", ready, $realtime, where);
        end
    endtask

    always @(posedge clk) if (checking) begin
        #(CheckDelay);
        sample("after a rising CLK edge");
    end

    always @(negedge clk) if (checking) begin
        #(CheckDelay);
        sample("after a falling CLK edge");
    end

    always @(ready) if (checking) begin
        sample("on a change of READY");
        if (ready === 1'b1)
            ready_rises++;
    end

    task automatic run_cycles(input int count);
        repeat (count) @(posedge clk);
    endtask

    initial begin
        // Every flop starts unknown, and hold comes after time 0.
        hold = 1'bx;
        #1.0;
        hold = 1'b1;
        #1.0;
        checking = 1'b1;
        sample("1 ns after the first hold");

        // CLK stopped low in hold, as in the oscillator
        #1000.0;
        sample("in hold, CLK stopped");
        hold = 1'b0;
        #1000.0;
        clk_enable = 1'b1;
        run_cycles(100);

        // VOICE-DETECT MODE AND A CHANGE
        #(Period / 4.0) mode = 1'b0;
        run_cycles(40);
        #(Period * 0.6) mode = 1'b1;
        run_cycles(100);

        // HOLD WHILE CLK RUNS
        #(Period * 0.3) hold = 1'b1;
        #1.0;
        sample("1 ns after hold with CLK running");
        run_cycles(5);
        #(Period * 0.7) hold = 1'b0;
        run_cycles(100);

        // HOLD AT A CLK EDGE, MODE CHANGED IN HOLD
        @(posedge clk) hold = 1'b1;
        mode = 1'b0;
        #1.0;
        sample("1 ns after hold at a CLK edge");
        @(posedge clk) hold = 1'b0;
        run_cycles(40);

        checking = 1'b0;
        $display("samples of READY: %0d, READY rises: %0d", samples, ready_rises);
        $display("x_outputs = %0d", x_outputs);

        // A sequence that never raised READY tested nothing.
        if (ready_rises != 5)
            $fatal(1, "READY rose %0d times, 5 expected", ready_rises);
        $finish;
    end

endmodule
