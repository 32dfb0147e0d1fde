// Reset test of sar_ctrl: asynchronous resets from unknown and random states
`timescale 1ns / 1ps

module sar_ctrl_reset_tb;

  localparam int HALF = 50;
  localparam int TRIALS = 40;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic cmp = 1'bx;
  wire sel, track, top_sample, boost, ln, cmp_clk, ch, valid;
  wire [9:0] dac, dout;

  sar_ctrl dut (.*);

  always #HALF clk = ~clk;

  int seed = 1;
  int unknown = 0;
  bit poison;

  function automatic int pick(input int limit);
    pick = {$random(seed)} % limit;
  endfunction

  // The comparator answers at random, and with x while the state is being poisoned.
  always @(posedge cmp_clk) cmp <= #5 poison && pick(3) == 0 ? 1'bx : 1'(pick(2));

  task automatic count_unknown(input string when);
    logic [9:0] outputs[10];
    outputs = '{10'(sel), 10'(track), 10'(top_sample), 10'(boost), 10'(ln), 10'(cmp_clk), dac, dout, 10'(ch), 10'(valid)};
    foreach (outputs[i])
      if ($isunknown(outputs[i])) begin
        unknown++;
        if (unknown <= 20) $display("unknown output %0d %s at %0t", i, when, $time);
      end
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);

    // The first trial starts from power-up, with every register unknown.
    for (int trial = 0; trial < TRIALS; trial++) begin
      poison = trial % 2 == 0;
      repeat (pick(120)) @(posedge clk);
      #(pick(100_000) / 1000.0);
      rst_n = 1'b0;
      #0.1 count_unknown("just after reset asserted");

      repeat (pick(3)) @(posedge clk);
      #(pick(100_000) / 1000.0);
      count_unknown("in reset");
      poison = 1'b0;

      // Release away from the rising edge, as a reset synchroniser upstream would.
      @(negedge clk);
      #(pick(40_000) / 1000.0 + 5.0);
      rst_n = 1'b1;
      repeat (80) begin
        @(clk);
        #1 count_unknown("after release");
      end
    end

    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
