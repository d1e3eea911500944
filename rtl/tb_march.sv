// Self-checking Icarus bench for march_bist.
//
// Five controllers run side by side on one clock (100 MHz), each on its own behavioural
// 16 x 16 memory:
//   c4, c16    WORDS = 4 and 16 on a good memory: done = 1, fail = 0, exact cycle and access
//              counts, memory left all 0.
//   c4s, c16s  the same on a memory with a stuck-at bit (stuck-at-1 in word 1 bit 9; stuck-at-0
//              in word 13 bit 2): fail = 1.
//   c4g        WORDS = 4 on a memory that also accesses on en = 0 edges (a broken clock gate):
//              the idle cycle's stray write must make fail = 1.
//   cw         the d_cosim wrapper march_cosim (WORDS = 4) on a good memory, through its two
//              vectors: dout is 0 before its first reset edge, and ends with done = 1, fail = 0.
// Reset: after a synchronous reset no output of any controller is X or Z; while start = 0 no
// access is launched; a reset in the middle of a second run restarts it cleanly.
// Plusargs +plant_word=W +plant_bit=B +plant_val=V put a stuck bit into the good memories of c4
// and c16 as well: the bench must then report failed checks (a check of the bench itself).
//
// The memory registers en/we/addr/d at CLK rising. A read drives Q to a wrong word (16'hA5A5)
// 1 ns after the edge and to the data 5 ns after it, and Q holds until the next read (writes
// leave it alone), so a compare taken before the read's next edge fails.
//
// Prints figure lines and a closing line "N passed, N failed"; exits non-zero on any failure.

`timescale 1ns/1ps

module tb_mem #(
    parameter int STUCK_WORD = -1,
    parameter int STUCK_BIT  = 0,
    parameter bit STUCK_VAL  = 1'b0,
    parameter bit STRAY      = 1'b0,     // 1: access on every edge, en ignored
    parameter bit PLANTABLE  = 1'b0      // 1: the plant_* plusargs apply here
) (
    input  logic        clk,
    input  logic        en,
    input  logic        we,
    input  logic [3:0]  a,
    input  logic [15:0] d,
    output logic [15:0] q
);
  logic [15:0] mem [16];
  int n_wr, n_rd, n_idle;
  int sw, sb;
  bit sv;

  function automatic logic [15:0] stuck(input logic [3:0] aa, input logic [15:0] w);
    logic [15:0] r;
    r = w;
    if (sw >= 0 && int'(aa) == sw) r[sb] = sv;
    return r;
  endfunction

  initial begin
    sw = STUCK_WORD;
    sb = STUCK_BIT;
    sv = STUCK_VAL;
    if (PLANTABLE) begin
      int pw, pb, pv;
      if ($value$plusargs("plant_word=%d", pw)) begin
        sw = pw;
        if (!$value$plusargs("plant_bit=%d", pb)) pb = 0;
        if (!$value$plusargs("plant_val=%d", pv)) pv = 0;
        sb = pb;
        sv = pv[0];
      end
    end
    // Power-up contents: no word is all 0 or all 1, so a missing write shows.
    for (int i = 0; i < 16; i++) mem[i] = 16'h1234 ^ (16'h0101 * i);
    q = 16'h5A5A;
    n_wr = 0;
    n_rd = 0;
    n_idle = 0;
  end

  always @(posedge clk) begin
    if (en || STRAY) begin
      if (we) begin
        mem[a] <= stuck(a, d);
        n_wr <= n_wr + 1;
      end else begin
        q <= #1 16'hA5A5;                // access in progress: Q not yet valid
        q <= #5 stuck(a, mem[a]);        // read data valid 5 ns after CLK rising
        n_rd <= n_rd + 1;
      end
    end else begin
      n_idle <= n_idle + 1;
    end
  end
endmodule


module tb_march;
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  always #5 clk = ~clk;

  int passed = 0;
  int failed = 0;

  task automatic check(input bit ok, input string what);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL: %s", what);
    end
  endtask

  // One controller with its memory.
  `define MARCH_DUT(NAME, W, MEMPARAMS)                                                      \
    logic NAME``_en, NAME``_we, NAME``_busy, NAME``_done, NAME``_fail;                       \
    logic [3:0] NAME``_addr;                                                                 \
    logic [15:0] NAME``_wdata, NAME``_q;                                                     \
    march_bist #(.WORDS(W)) NAME (                                                           \
      .clk(clk), .rst_n(rst_n), .start(start), .en(NAME``_en), .we(NAME``_we),               \
      .addr(NAME``_addr), .wdata(NAME``_wdata), .rdata(NAME``_q), .busy(NAME``_busy),        \
      .done(NAME``_done), .fail(NAME``_fail));                                               \
    tb_mem #MEMPARAMS NAME``_m (                                                             \
      .clk(clk), .en(NAME``_en), .we(NAME``_we), .a(NAME``_addr), .d(NAME``_wdata),         \
      .q(NAME``_q));

  `MARCH_DUT(c4,   4,  (.PLANTABLE(1'b1)))
  `MARCH_DUT(c16,  16, (.PLANTABLE(1'b1)))
  `MARCH_DUT(c4s,  4,  (.STUCK_WORD(1), .STUCK_BIT(9), .STUCK_VAL(1'b1)))
  `MARCH_DUT(c16s, 16, (.STUCK_WORD(13), .STUCK_BIT(2), .STUCK_VAL(1'b0)))
  `MARCH_DUT(c4g,  4,  (.STRAY(1'b1)))

  // The d_cosim wrapper. Its start is tied to 1, so it runs from the first edge after reset.
  logic [23:0] cw_dout;
  logic [15:0] cw_q;
  march_cosim #(.WORDS(4)) cw (.din({rst_n, clk, cw_q}), .dout(cw_dout));
  tb_mem cw_m (.clk(clk), .en(cw_dout[23]), .we(cw_dout[22]), .a(cw_dout[21:18]),
               .d(cw_dout[17:2]), .q(cw_q));
  logic [23:0] cw_dout_t0;
  initial begin
    #1 cw_dout_t0 = cw_dout;
  end

  // Edge counter since start went to 1, and the edge at which each done rose.
  int edge_n = -1;
  int c4_done_at = -1, c16_done_at = -1;
  int c4_fail_at = -1, c16s_fail_at = -1;
  always @(posedge clk) begin
    if (start) edge_n <= edge_n + 1;
    else edge_n <= -1;
  end
  // Sample just after each edge: outputs are flops, so they have settled.
  always @(posedge clk) begin
    #1;
    if (c4_done && c4_done_at < 0) c4_done_at = edge_n;
    if (c16_done && c16_done_at < 0) c16_done_at = edge_n;
    if (c4s_fail && c4_fail_at < 0) c4_fail_at = edge_n;
    if (c16s_fail && c16s_fail_at < 0) c16s_fail_at = edge_n;
  end

  // Accesses after done, per controller.
  int c4_after = 0, c16_after = 0;
  always @(posedge clk) begin
    if (c4_done && c4_en) c4_after++;
    if (c16_done && c16_en) c16_after++;
  end

  function automatic bit no_x(input logic [39:0] v);
    return !$isunknown(v);
  endfunction

  int unknown_outputs = 0;
  int march4_pass, march16_pass;
  int all0_4, all0_16;

  initial begin
    // Reset: three edges with rst_n = 0, then every output must be 0 or 1.
    repeat (3) @(posedge clk);
    #1;
    if (!no_x({c4_en, c4_we, c4_addr, c4_wdata, c4_busy, c4_done, c4_fail})) unknown_outputs++;
    if (!no_x({c16_en, c16_we, c16_addr, c16_wdata, c16_busy, c16_done, c16_fail})) unknown_outputs++;
    if (!no_x({c4s_en, c4s_we, c4s_addr, c4s_wdata, c4s_busy, c4s_done, c4s_fail})) unknown_outputs++;
    if (!no_x({c16s_en, c16s_we, c16s_addr, c16s_wdata, c16s_busy, c16s_done, c16s_fail})) unknown_outputs++;
    if (!no_x({c4g_en, c4g_we, c4g_addr, c4g_wdata, c4g_busy, c4g_done, c4g_fail})) unknown_outputs++;
    check(unknown_outputs == 0, "an output is X or Z after reset");
    check(!c4_en && !c16_en && !c4_done && !c4_fail && !c4_busy, "outputs not idle in reset");

    // Out of reset with start = 0: nothing may be launched.
    rst_n = 1'b1;
    repeat (5) @(posedge clk);
    #1;
    check(!c4_en && !c16_en && !c4_busy && !c16_busy && !c4_done, "access launched while start = 0");
    check(c4_m.n_wr == 0 && c4_m.n_rd == 0, "memory accessed while start = 0");

    // Run: start = 1 just after an edge; edge 0 is the next edge.
    start = 1'b1;
    repeat (10 * 16 + 20) @(posedge clk);   // 16 words need 163 edges; 17 to spare
    #1;

    check(c4_done && !c4_fail, "WORDS=4: done=1 fail=0");
    check(c16_done && !c16_fail, "WORDS=16: done=1 fail=0");
    check(c4_done_at == 10 * 4 + 3, $sformatf("WORDS=4: done at edge %0d, expected 43", c4_done_at));
    check(c16_done_at == 10 * 16 + 3, $sformatf("WORDS=16: done at edge %0d, expected 163", c16_done_at));
    check(c4_m.n_wr == 5 * 4 && c4_m.n_rd == 5 * 4,
          $sformatf("WORDS=4: %0d writes %0d reads, expected 20 and 20", c4_m.n_wr, c4_m.n_rd));
    check(c16_m.n_wr == 5 * 16 && c16_m.n_rd == 5 * 16,
          $sformatf("WORDS=16: %0d writes %0d reads, expected 80 and 80", c16_m.n_wr, c16_m.n_rd));
    all0_4 = 1;
    all0_16 = 1;
    for (int i = 0; i < 16; i++) begin
      if (i < 4 && c4_m.mem[i] !== 16'h0000) all0_4 = 0;
      if (i >= 4 && c4_m.mem[i] !== (16'h1234 ^ (16'h0101 * i))) all0_4 = 0;  // not addressed
      if (c16_m.mem[i] !== 16'h0000) all0_16 = 0;
    end
    check(all0_4 == 1, "WORDS=4: words 0-3 not all 0 at the end, or words 4-15 touched");
    check(all0_16 == 1, "WORDS=16: words not all 0 at the end");
    check(c4_after == 0 && c16_after == 0, "access launched after done");
    check(!c4_busy && !c16_busy, "busy still 1 after done");

    // Planted faults must be found.
    check(c4s_done && c4s_fail, "WORDS=4 with a stuck-at-1 bit: fail must be 1");
    check(c16s_done && c16s_fail, "WORDS=16 with a stuck-at-0 bit: fail must be 1");
    check(c4g_done && c4g_fail, "WORDS=4 with accesses on idle edges: fail must be 1");
    check(cw_dout_t0 === 24'd0, "d_cosim wrapper: dout not 0 before its first reset edge");
    check(cw_dout[1] === 1'b1 && cw_dout[0] === 1'b0 && cw_dout[23] === 1'b0,
          "d_cosim wrapper (WORDS=4): done=1 fail=0 en=0 at the end");
    check(cw_m.n_wr == 5 * 4 && cw_m.n_rd == 5 * 4, "d_cosim wrapper: access counts");
    $display("stuck-at-0 word 13 bit 2 (WORDS=16): fail rose at edge %0d", c16s_fail_at);

    march4_pass = (c4_done && !c4_fail) ? 1 : 0;
    march16_pass = (c16_done && !c16_fail) ? 1 : 0;

    // Second run, reset in the middle: the restart must pass again.
    rst_n = 1'b0;
    @(posedge clk);
    #1;
    check(!c4_done && !c4_fail && !c4_en, "reset does not clear done/fail/en");
    rst_n = 1'b1;
    repeat (20) @(posedge clk);
    rst_n = 1'b0;                           // mid-run
    repeat (2) @(posedge clk);
    #1;
    check(no_x({c4_en, c4_we, c4_addr, c4_wdata, c4_busy, c4_done, c4_fail}) && !c4_en && !c4_busy,
          "reset in mid-run left the outputs active or unknown");
    rst_n = 1'b1;
    repeat (10 * 16 + 20) @(posedge clk);
    #1;
    check(c4_done && !c4_fail && c16_done && !c16_fail, "restart after a mid-run reset does not pass");

    $display("march4_pass = %0d", march4_pass);
    $display("march16_pass = %0d", march16_pass);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failed);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "march bench failed");
    $finish;
  end
endmodule
