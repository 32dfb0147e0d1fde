// SAR controller of saftemp.
// A free-running 5-bit count splits each 32-cycle pair into a VPTAT conversion (sel = 1) and a VBE conversion
// (sel = 0). Each conversion presets the DAC to its channel's previous code, samples in cycles 0 to 4, makes five fast
// decisions that find a 32-code segment and six low-noise decisions over a 64-code window starting 16 codes below it.
// The code leaves on dout at the next cycle 0, and valid marks it once the first eight pairs after reset have passed.
`timescale 1ns / 1ps

module sar_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic       sel,
    output logic       track,
    output logic       top_sample,
    output logic       boost,
    output logic       ln,
    output logic       cmp_clk,
    output logic [9:0] dac,
    output logic [9:0] dout,
    output logic       ch,
    output logic       valid
);

  logic [4:0] count;
  logic [3:0] cycle;
  logic [3:0] next_cycle;
  logic       cmp_en;
  logic       window;
  logic       window_late;
  logic       sampled;
  logic       finish;
  logic [4:0] segment;
  logic [9:0] first_fine;
  logic [9:0] step;
  logic [9:0] moved;
  logic [3:0] warmup;

  // Pair count
  // The count resets to 31, so the first rising edge after reset starts cycle 0 of the VPTAT conversion.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) count <= 5'd31;
    else count <= count + 5'd1;

  assign cycle = count[3:0];
  assign next_cycle = cycle + 4'd1;
  assign sel = ~count[4];

  // Comparator enable, low-noise mode, sampling window
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      cmp_en <= 1'b0;
      ln <= 1'b0;
      window <= 1'b0;
    end else begin
      cmp_en <= next_cycle >= 4'd5;
      ln <= next_cycle >= 4'd10;
      window <= next_cycle <= 4'd4;
    end

  // Half-cycle phases
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      window_late <= 1'b0;
      sampled <= 1'b0;
    end else begin
      window_late <= cycle <= 4'd4;
      sampled <= cycle == 4'd4;
    end

  // Each of these gates sees only one input move at a time, so the outputs carry no glitch.
  assign boost = window & ~window_late;
  assign track = window & window_late;
  assign top_sample = window & ~sampled;

  // Comparator clock: the kit's integrated clock gate on the inverted clock, so that static timing checks the
  // enable against the gating edge. Its latch is open while clk is high, when the enable changes just after the
  // rising edge, and closes at the falling edge, which passes the whole low half: cmp_clk = ~clk & cmp_en.
  // The latch has no reset, so reset holds the gate's clock low: cmp_clk falls at once, and the open latch takes
  // the cleared enable.
  logic gate_clk;
  assign gate_clk = ~clk & rst_n;
  sg13g2_lgcp_1 cmp_gate (.GCLK(cmp_clk), .CLK(gate_clk), .GATE(cmp_en));

  // Search steps
  // A trial moves up by the next step when kept (cmp = 0) and down otherwise. Steps 256 to 32 are the binary search
  // of bits 9 to 5, and 16 down to 1 walk base + o of the low-noise window. The last decision keeps the trial or
  // takes one off, which gives the final code.
  always_comb
    case (cycle)
      4'd5:    step = 10'd256;
      4'd6:    step = 10'd128;
      4'd7:    step = 10'd64;
      4'd8:    step = 10'd32;
      4'd10:   step = 10'd16;
      4'd11:   step = 10'd8;
      4'd12:   step = 10'd4;
      4'd13:   step = 10'd2;
      4'd14:   step = 10'd1;
      4'd15:   step = {9'd0, cmp};
      default: step = 10'd0;
    endcase

  // First low-noise trial
  // It is base + 32 with base = 32 s - 16, clamped to the range 0 to 960.
  assign segment = {dac[9:6], ~cmp};
  always_comb
    if (segment == 5'd0) first_fine = 10'd32;
    else if (segment == 5'd31) first_fine = 10'd992;
    else first_fine = {segment, 5'b10000};

  assign moved = cmp ? dac - step : dac + step;

  // A conversion ends at the edge after cycle 15 only if its comparator ran, which excludes the first edge after reset.
  assign finish = cmp_en && cycle == 4'd15;

  // Trial code
  // The channels alternate, so dout holds the other channel's last code when a conversion ends, and it becomes the
  // preset of the next one. Only the first VBE conversion after reset starts from 512 instead.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) dac <= 10'd512;
    else if (finish) dac <= sel && warmup == 4'd0 ? 10'd512 : dout;
    else if (cycle == 4'd4) dac <= 10'd512;
    else if (cycle == 4'd9) dac <= first_fine;
    else if (cycle >= 4'd5 && cycle <= 4'd14) dac <= moved;

  // Result
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      dout <= 10'd0;
      ch <= 1'b0;
    end else if (finish) begin
      dout <= moved;
      ch <= sel;
    end

  // Warm-up
  // Valid stays low for the first eight pairs, while the PTAT core settles and the presets leave mid-scale.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      warmup <= 4'd0;
      valid <= 1'b0;
    end else begin
      valid <= finish && warmup[3];
      if (finish && !sel && !warmup[3]) warmup <= warmup + 4'd1;
    end

endmodule
