// Reset test of march_bist: no output bit is X or Z after the reset edge, WORDS = 4 and 16.

`timescale 1ns/1ps

module tb_reset;
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  always #5 clk = ~clk;

  // Group 0 holds start = 0 from power-up; group 1 holds start = 1 from power-up.
  logic start0 = 1'b0;
  logic start1 = 1'b1;

  // rdata is held known: the test is of the controller's own flops.
  logic [15:0] rdata = 16'h0000;

  logic [24:0] out4_0, out16_0, out4_1, out16_1;

  march_bist #(.WORDS(4)) c4_0 (
    .clk(clk), .rst_n(rst_n), .start(start0), .en(out4_0[24]), .we(out4_0[23]), .addr(out4_0[22:19]),
    .wdata(out4_0[18:3]), .rdata(rdata), .busy(out4_0[2]), .done(out4_0[1]), .fail(out4_0[0]));
  march_bist #(.WORDS(16)) c16_0 (
    .clk(clk), .rst_n(rst_n), .start(start0), .en(out16_0[24]), .we(out16_0[23]), .addr(out16_0[22:19]),
    .wdata(out16_0[18:3]), .rdata(rdata), .busy(out16_0[2]), .done(out16_0[1]), .fail(out16_0[0]));
  march_bist #(.WORDS(4)) c4_1 (
    .clk(clk), .rst_n(rst_n), .start(start1), .en(out4_1[24]), .we(out4_1[23]), .addr(out4_1[22:19]),
    .wdata(out4_1[18:3]), .rdata(rdata), .busy(out4_1[2]), .done(out4_1[1]), .fail(out4_1[0]));
  march_bist #(.WORDS(16)) c16_1 (
    .clk(clk), .rst_n(rst_n), .start(start1), .en(out16_1[24]), .we(out16_1[23]), .addr(out16_1[22:19]),
    .wdata(out16_1[18:3]), .rdata(rdata), .busy(out16_1[2]), .done(out16_1[1]), .fail(out16_1[0]));

  int samples = 0;
  int unknown_outputs = 0;
  int power_up_unknown = 0;

  function automatic int unknown_bits(input logic [24:0] v);
    int n = 0;
    for (int i = 0; i < 25; i++) if (v[i] !== 1'b0 && v[i] !== 1'b1) n++;
    return n;
  endfunction

  // Every output bit of the four controllers, just after an edge
  task automatic sample(input string phase);
    int n;
    n = unknown_bits(out4_0) + unknown_bits(out16_0) + unknown_bits(out4_1) + unknown_bits(out16_1);
    samples++;
    unknown_outputs += n;
    if (n != 0) $display("unknown: %0d output bits at %0.1f ns (%s)", n, $realtime, phase);
  endtask

  task automatic edges(input int n, input string phase);
    repeat (n) begin
      @(posedge clk);
      #1 sample(phase);
    end
  endtask

  initial begin
    // Before the first edge the flops hold no value: this shows the test starts unset.
    #1 power_up_unknown = unknown_bits(out4_0) + unknown_bits(out16_0) + unknown_bits(out4_1) +
                          unknown_bits(out16_1);

    edges(3, "in reset from power-up");
    rst_n = 1'b1;
    edges(6, "out of reset");
    start0 = 1'b1;
    edges(8, "group 0 started");

    // Reset in mid-run, with start held at 1 and at 0
    rst_n = 1'b0;
    start0 = 1'b0;
    edges(1, "reset in mid-run");
    rst_n = 1'b1;
    edges(6, "out of the second reset");

    $display("power-up output bits unknown before the first reset edge: %0d of 100", power_up_unknown);
    if (power_up_unknown == 0)
      $display("note: every output was known before reset, so the first samples test no reset");
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("tb_reset: %0d samples of 100 output bits, %0d bits unknown", samples, unknown_outputs);
    $finish;
  end
endmodule
