// Frequency of the real-number model in each mode, with the block figures in figures.svh.
`timescale 1ns/1ps

module frequency_tb;

  localparam int SKIP = 3;
  localparam int PERIODS = 8;

  logic en = 0;
  logic mode = 1;
  logic clk, hold, modei, out;

  vitalclock #(
`include "figures.svh"
  ) dut (.*);

  // Mean period over whole periods, after SKIP periods in the new mode
  task automatic measure(output real period);
    real first;
    repeat (SKIP) @(posedge clk);
    first = $realtime;
    repeat (PERIODS) @(posedge clk);
    period = ($realtime - first) / PERIODS;
  endtask

  real period_hi, period_lo;

  initial begin
    #10 en = 1;
    measure(period_hi);
    mode = 0;
    measure(period_lo);
    $display("f_hi_mhz = %.9g", 1.0e3 / period_hi);
    $display("f_lo_mhz = %.9g", 1.0e3 / period_lo);
    $finish;
  end

  // A model that stops must fail, not hang
  initial begin
    #1.0e6;
    $display("ERROR: the model did not complete %0d periods in each mode", SKIP + PERIODS);
    $fatal(1);
  end

endmodule
