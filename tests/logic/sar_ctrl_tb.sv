// Self-checking testbench of sar_ctrl around an ideal DAC and comparator
`timescale 1ns / 1ps

module sar_ctrl_tb;

  localparam real VREF = 1.0;
  localparam real LSB = VREF / 1024.0;
  localparam int HALF = 50;
  localparam int WARMUP = 16;
  localparam int SWEEP_POINTS = 800;
  // five fast decisions find a 32-code segment, and six low-noise ones search 64 codes from 16 below it
  localparam int FAST = 5;
  localparam int SEGMENT = 1 << (10 - FAST);
  localparam int WINDOW = 2 * SEGMENT;
  localparam real CORRECTION = SEGMENT / 2;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic cmp = 1'b0;
  wire sel, track, top_sample, boost, ln, cmp_clk, ch, valid;
  wire [9:0] dac, dout;

  sar_ctrl dut (.*);

  always #HALF clk = ~clk;

  int failures = 0;
  int checks = 0;
  int seed = 1;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= 20) $display("FAIL at %0t: %s", $time, what);
    end
  endtask

  function automatic real uniform(input real low, input real high);
    uniform = low + (high - low) * ($random(seed) & 32'h7fffffff) / 2147483648.0;
  endfunction

  // Stimulus queue, one entry a conversion
  // Error modes: 0 none, 1 all fast decisions +CORRECTION LSB, 2 all -CORRECTION LSB, 3 each uniform within
  // +-CORRECTION LSB, 4 each uniform within +-2.5 CORRECTION LSB (beyond it, so only the reference search is checked).
  real vin_queue[$];
  int mode_queue[$];

  task automatic convert(input real vin_lsb, input int mode);
    vin_queue.push_back(vin_lsb * LSB);
    mode_queue.push_back(mode);
  endtask

  task automatic drain;
    while (vin_queue.size() > 0) @(posedge clk);
    repeat (40) @(posedge clk);
  endtask

  // Analog model
  real vptat = 0.4;
  real vbe = 0.7;
  real held;
  real fast_error[6];
  bit exact;

  always @(negedge top_sample)
    if (rst_n) begin
      held = sel ? vptat : vbe;
      check(track === 1'b1, "sampling instant outside tracking");
    end

  // Reference search, written as the behaviour is specified
  int decision;
  int result;
  int base;
  int offset;
  int trial;
  int finished_code;
  int finished_floor;
  bit finished_exact;
  int finished_decisions;
  int last_code[2];

  always @(posedge cmp_clk) begin
    real error;
    bit keep;
    check(clk === 1'b0, "cmp_clk rises while clk is high");
    if (decision < FAST) trial = result | (1 << (9 - decision));
    else trial = base + (offset | (1 << (10 - decision)));
    check(dac === trial[9:0], $sformatf("trial %0d is %0d, expected %0d", decision, dac, trial));
    check(ln === (decision >= FAST), $sformatf("ln is %b at decision %0d", ln, decision));
    error = decision < FAST ? fast_error[decision] : 0.0;
    keep = !(held + error * LSB < dac * LSB);
    if (decision < FAST) begin
      if (keep) result = result | (1 << (9 - decision));
      if (decision == FAST - 1)
        base = result < SEGMENT / 2 ? 0 : result - SEGMENT / 2 > 1024 - WINDOW ? 1024 - WINDOW : result - SEGMENT / 2;
    end else if (keep) begin
      offset = offset | (1 << (10 - decision));
    end
    if (decision == 10) begin
      finished_code = base + offset;
      finished_floor = $rtoi($floor(held / LSB));
      finished_exact = exact;
    end
    decision++;
    finished_decisions = decision;
    cmp <= #5 !keep;
  end

  // Bench time base
  // The first rising edge after reset is cycle 0 of conversion 0, a VPTAT conversion.
  int edges = -1;

  function automatic bit conversion_a;
    conversion_a = (edges / 16) % 2 == 0;
  endfunction

  task automatic check_reset_state(input string when);
    check({sel, track, top_sample, boost, ln, cmp_clk, ch, valid} === 8'b0, {"control outputs not low ", when});
    check(dac === 10'd512, {"dac is not 512 ", when});
    check(dout === 10'd0, {"dout is not 0 ", when});
  endtask

  // Expected levels in each half cycle
  task automatic check_half(input bit low);
    int c;
    if (!rst_n) return;
    if (edges < 0) begin
      check_reset_state("before the first edge");
      return;
    end
    c = edges % 16;
    check(sel === conversion_a(), $sformatf("sel in cycle %0d", c));
    check(top_sample === (c < 4 || (c == 4 && !low)), $sformatf("top_sample in cycle %0d, low %b", c, low));
    check(boost === (c == 0 && !low), $sformatf("boost in cycle %0d, low %b", c, low));
    check(track === (c <= 4 && !(c == 0 && !low)), $sformatf("track in cycle %0d, low %b", c, low));
    check(ln === (c >= 5 + FAST), $sformatf("ln in cycle %0d", c));
    check(cmp_clk === (c >= 5 && low), $sformatf("cmp_clk in cycle %0d, low %b", c, low));
    check(valid === (c == 0 && edges / 16 > WARMUP), $sformatf("valid in cycle %0d of conversion %0d", c, edges / 16));
    if (c <= 4) check(dac === last_code[conversion_a()], $sformatf("dac %0d is not the preset in cycle %0d", dac, c));
  endtask

  // End of a conversion, start of the next
  task automatic next_conversion;
    int channel;
    int mode;
    real vin;
    channel = conversion_a();
    if (edges >= 16) begin
      check(finished_decisions == 11, $sformatf("%0d decisions in a conversion", finished_decisions));
      check(dout === finished_code[9:0], $sformatf("dout %0d, reference %0d", dout, finished_code));
      if (finished_exact)
        check(dout === finished_floor[9:0], $sformatf("dout %0d for VIN of %0d LSB", dout, finished_floor));
      check(ch === !channel, "ch does not name the finished conversion");
      last_code[!channel] = finished_code;
    end

    vin = uniform(0.0, VREF);
    mode = 0;
    if (vin_queue.size() > 0) begin
      vin = vin_queue.pop_front();
      mode = mode_queue.pop_front();
    end
    if (channel) vptat = vin;
    else vbe = vin;
    exact = mode != 4;
    foreach (fast_error[i])
      case (mode)
        1: fast_error[i] = CORRECTION;
        2: fast_error[i] = -CORRECTION;
        3: fast_error[i] = uniform(-CORRECTION, CORRECTION);
        4: fast_error[i] = uniform(-2.5 * CORRECTION, 2.5 * CORRECTION);
        default: fast_error[i] = 0.0;
      endcase
    decision = 0;
    result = 0;
    offset = 0;
    finished_decisions = 0;
  endtask

  always @(posedge clk) begin
    #1;
    if (rst_n) begin
      edges++;
      if (edges % 16 == 0) next_conversion();
      check_half(1'b0);
      #24 check_half(1'b0);
      #24 check_half(1'b0);
    end
  end

  always @(negedge clk) begin
    #1 check_half(1'b1);
    #24 check_half(1'b1);
    #24 check_half(1'b1);
  end

  // Outputs move only at clock edges, and ln only while the comparator is in reset
  always @(sel, track, top_sample, boost, ln, cmp_clk, dac, dout, ch, valid)
    if (rst_n) check($time % HALF == 0, "an output moved between clock edges");

  always @(ln) if (rst_n) check(cmp_clk === 1'b0, "ln moved while cmp_clk was high");

  // The clock gate passes whole low halves of clk in cycles 5 to 15 and nothing else: cmp_clk rises only at a falling
  // edge of clk in those cycles, and falls only at the next rising edge.
  always @(posedge cmp_clk)
    if (rst_n) check(clk === 1'b0 && edges >= 0 && edges % 16 >= 5 && $time % (2 * HALF) == 0,
                     $sformatf("cmp_clk rose outside a falling edge of cycles 5 to 15 (cycle %0d)", edges % 16));

  always @(negedge cmp_clk)
    if (rst_n) check(clk === 1'b1 && $time % (2 * HALF) == HALF, "cmp_clk fell outside a rising edge of clk");

  always @(dout, ch) if (rst_n) check(edges % 16 == 15, "dout or ch moved outside the end of a conversion");

  // Test sequence
  int boundaries[9] = '{32, 64, 256, 480, 512, 544, 768, 960, 992};

  initial begin
    $timeformat(-9, 0, " ns", 0);
    last_code = '{512, 512};
    #1 rst_n = 1'b0;
    #1 check_reset_state("in reset");
    #1018 rst_n = 1'b1;

    // warm-up and random inputs
    repeat (40) convert(uniform(0.0, 1024.0), 0);
    repeat (400) convert(uniform(0.0, 1024.0), 3);
    drain();

    // sweeps across segment boundaries and the ends of the range
    foreach (boundaries[b])
      for (int point = 0; point < SWEEP_POINTS; point++)
        for (int mode = 0; mode < 4; mode++)
          convert(boundaries[b] - 20.0 + point / 20.0, mode);
    for (int point = 0; point < 480; point++)
      for (int mode = 0; mode < 4; mode++) begin
        convert(point / 20.0, mode);
        convert(1000.0 + point / 20.0, mode);
      end
    drain();

    // errors beyond the correction
    repeat (100) convert(uniform(0.0, 1024.0), 4);
    drain();

    // asynchronous reset in the middle of a conversion
    repeat (7) @(posedge clk);
    #($urandom(seed) % 90 + 3);
    rst_n = 1'b0;
    edges = -1;
    last_code = '{512, 512};
    vin_queue.delete();
    mode_queue.delete();
    #1 check_reset_state("after an asynchronous reset");
    repeat (3) @(negedge clk);
    #17 rst_n = 1'b1;
    repeat (20) convert(uniform(0.0, 1024.0), 3);
    drain();

    $display("%0d checks", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  // Watchdog
  initial begin
    #100_000_000;
    $display("watchdog: the test sequence did not end");
    $fatal(1);
  end

endmodule
