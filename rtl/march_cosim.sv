// Wrapper of march_bist for ngspice's d_cosim with Icarus (simulation="ivlng").
//
// d_cosim maps the top module's ports in declaration order, inputs first, each vector from its
// most significant bit down: the instance's first input node is din[17], its first output node
// is dout[23]. One input vector and one output vector keep that order fixed.
//
//   din  [17]    rst_n      synchronous, active low
//        [16]    clk        rising edge
//        [15:0]  q[15:0]    macro read data
//   dout [23]    en
//        [22]    we
//        [21:18] a[3:0]
//        [17:2]  d[15:0]
//        [1]     done
//        [0]     fail
//
// start is tied to 1: the March begins at the first edge after reset. Until the first clk edge
// with rst_n = 0 the controller's flops are unknown, so dout is held at 0 until then: no X
// (a mid-rail level from the dac bridges) ever reaches the macro's pins. WORDS = 4 for the
// whole-circuit run; the build may set another value with -P march_cosim.WORDS=N.
// ivlng runs the only top-level module, so the .vvp is built with -s march_cosim.

`timescale 1ns/1ps

module march_cosim #(
    parameter int WORDS = 4
) (
    input  wire [17:0] din,
    output wire [23:0] dout
);
  wire        en, we, busy, done, fail;
  wire [3:0]  addr;
  wire [15:0] wdata;

  march_bist #(.WORDS(WORDS)) u_bist (
    .clk   (din[16]),
    .rst_n (din[17]),
    .start (1'b1),
    .en    (en),
    .we    (we),
    .addr  (addr),
    .wdata (wdata),
    .rdata (din[15:0]),
    .busy  (busy),
    .done  (done),
    .fail  (fail)
  );

  // Simulation-only wrapper: the initial value is allowed here, not in march_bist.
  reg was_reset = 1'b0;
  always @(posedge din[16]) if (!din[17]) was_reset <= 1'b1;

  assign dout = was_reset ? {en, we, addr, wdata, done, fail} : 24'd0;
endmodule
