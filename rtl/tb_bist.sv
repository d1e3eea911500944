// Self-checking bench: march_bist (WORDS = 16, fast, 10 ns) and (WORDS = 4, LN, 40 ns) on the model.

`timescale 1ns/1ps

module tb_bist;
  localparam real PERIOD_FAST = 10.0;
  localparam real PERIOD_LN   = 40.0;
  localparam real LAUNCH      = 0.3;               // controller flop's clock to output
  localparam int  DONE_EDGE16 = 10 * 16 + 3;
  localparam int  DONE_EDGE4  = 10 * 4 + 3;
  localparam int  EDGE_LIMIT  = 220;

  int checks   = 0;
  int failures = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL: %s", what);
    end
  endtask

  // ---- Fast speed: WORDS = 16 -------------------------------------------------------------
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  always #(PERIOD_FAST / 2) clk = ~clk;

  logic        en, we, busy, done, fail;
  logic [3:0]  addr;
  logic [15:0] wdata, q;

  march_bist #(.WORDS(16)) c16 (
    .clk(clk), .rst_n(rst_n), .start(start), .en(en), .we(we), .addr(addr), .wdata(wdata),
    .rdata(q), .busy(busy), .done(done), .fail(fail));

  // The macro's clock starts after the controller's first reset edge, so that it never
  // registers the controller's unset power-up outputs.
  logic        clk_on = 1'b0;
  logic        m_en, m_we;
  logic [3:0]  m_a;
  logic [15:0] m_d;
  assign #(LAUNCH) {m_en, m_we, m_a, m_d} = {en, we, addr, wdata};

  cowslip #(.RECORD_PLUSARG("record")) m16 (
    .CLK(clk & clk_on), .EN(m_en), .WE(m_we), .LN(1'b0), .A(m_a), .D(m_d), .Q(q));

  // Edge 0 is the first edge with rst_n = 1 and start = 1
  int edge_n = -1;
  always @(posedge clk) begin
    if (rst_n && start) edge_n <= edge_n + 1;
    else edge_n <= -1;
  end

  int done_at, fail_at, after_done;
  always @(posedge clk) begin
    #1;
    if (done && done_at < 0) done_at = edge_n;
    if (fail && fail_at < 0) fail_at = edge_n;
    if (done && en) after_done++;
  end

  function automatic int unknown_bits(input logic [24:0] v);
    int n = 0;
    for (int i = 0; i < 25; i++) if (v[i] !== 1'b0 && v[i] !== 1'b1) n++;
    return n;
  endfunction

  task automatic restart();
    start = 1'b0;
    rst_n = 1'b0;
    repeat (2) @(posedge clk);
    #2;
    done_at = -1;
    fail_at = -1;
    after_done = 0;
    rst_n = 1'b1;
    start = 1'b1;
  endtask

  task automatic wait_edge(input int n);
    while (edge_n < n) @(posedge clk);
    #2;
  endtask

  task automatic finish_run();
    while (!done && edge_n < EDGE_LIMIT) @(posedge clk);
    #2;
  endtask

  // Planted array faults: a stuck cell or a flipped stored bit, from an edge on, and the
  // edge of the compare that must see it
  localparam int NPLANTS = 5;
  bit plant_stuck [NPLANTS] = '{1'b1, 1'b0, 1'b1, 1'b0, 1'b0};
  int plant_word  [NPLANTS] = '{15,    0,    9,    7,   15};
  int plant_bit   [NPLANTS] = '{15,    0,    4,    8,    7};
  bit plant_value [NPLANTS] = '{1'b1, 1'b0, 1'b0, 1'b0, 1'b0};
  int plant_edge  [NPLANTS] = '{0,    10,   60,   90,  155};
  int plant_fail  [NPLANTS] = '{49,   19,   70,  100,  163};     // M1, M1, M2, M3 (down), M5

  function automatic string plant_name(input int i);
    if (plant_stuck[i])
      return $sformatf("stuck-at-%0d word %0d bit %0d from edge %0d", plant_value[i], plant_word[i],
                       plant_bit[i], plant_edge[i]);
    return $sformatf("flip of word %0d bit %0d at edge %0d", plant_word[i], plant_bit[i], plant_edge[i]);
  endfunction

  int march16_pass = 0;
  int writes0, reads0, violations0, unknown_n;
  bit all_zero;

  task automatic run_fast();
    // Controller reset, then the macro's clock
    repeat (2) @(posedge clk);
    #2 clk_on = 1'b1;

    // Good run
    restart();
    writes0     = m16.n_writes;
    reads0      = m16.n_reads;
    violations0 = m16.violations;
    finish_run();
    repeat (3) @(posedge clk);
    #2;
    check(done && !fail, $sformatf("good run: done = %b fail = %b", done, fail));
    check(done_at == DONE_EDGE16, $sformatf("good run: done at edge %0d, expected %0d", done_at, DONE_EDGE16));
    check(m16.n_writes - writes0 == 80 && m16.n_reads - reads0 == 80,
          $sformatf("good run: the model saw %0d writes and %0d reads, expected 80 and 80",
                    m16.n_writes - writes0, m16.n_reads - reads0));
    check(after_done == 0, "good run: an access launched after done");
    check(!busy, "good run: busy still 1 after done");
    check(m16.violations == violations0, "good run: the model reported a timing or pin violation");
    all_zero = 1'b1;
    for (int w = 0; w < 16; w++) if (m16.mem[w] !== 16'h0000) all_zero = 1'b0;
    check(all_zero, "good run: the array is not all 0 at the end");
    check(m16.last_access_ns > m16.access_ns(0) - 1e-3 && m16.last_access_ns < m16.access_ns(0) + 1e-3,
          $sformatf("good run: access %0.3f ns, the fast delays give %0.3f", m16.last_access_ns,
                    m16.access_ns(0)));
    march16_pass = (done && !fail && done_at == DONE_EDGE16) ? 1 : 0;

    // Planted array faults
    for (int i = 0; i < NPLANTS; i++) begin
      restart();
      if (plant_edge[i] > 0) wait_edge(plant_edge[i]);
      if (plant_stuck[i]) m16.stick_bit(plant_word[i], plant_bit[i], plant_value[i]);
      else m16.flip_bit(plant_word[i], plant_bit[i]);
      finish_run();
      check(done && fail, $sformatf("%s: done = %b fail = %b, expected fail = 1", plant_name(i), done, fail));
      check(fail_at == plant_fail[i],
            $sformatf("%s: fail rose at edge %0d, expected %0d", plant_name(i), fail_at, plant_fail[i]));
      m16.release_stuck();
    end

    // Reset in the middle of a failing run, then a clean restart
    restart();
    m16.stick_bit(3, 2, 1'b1);
    wait_edge(40);
    check(fail && busy && !done, "mid-run reset: the stuck cell did not fail the run before the reset");
    rst_n = 1'b0;
    repeat (2) @(posedge clk);
    #2;
    unknown_n = unknown_bits({en, we, addr, wdata, busy, done, fail});
    check(unknown_n == 0, $sformatf("mid-run reset: %0d output bits unknown", unknown_n));
    check(!en && !busy && !done && !fail, "mid-run reset: outputs not idle in reset");
    m16.release_stuck();
    restart();
    finish_run();
    check(done && !fail && done_at == DONE_EDGE16,
          $sformatf("restart after the reset: done = %b fail = %b at edge %0d", done, fail, done_at));
  endtask

  // ---- LN speed: WORDS = 4 at 40 ns --------------------------------------------------------
  logic clk_ln = 1'b0;
  logic rst_ln_n = 1'b0;
  always #(PERIOD_LN / 2) clk_ln = ~clk_ln;

  logic        en4, we4, busy4, done4, fail4;
  logic [3:0]  addr4;
  logic [15:0] wdata4, q4;

  march_bist #(.WORDS(4)) c4 (
    .clk(clk_ln), .rst_n(rst_ln_n), .start(1'b1), .en(en4), .we(we4), .addr(addr4), .wdata(wdata4),
    .rdata(q4), .busy(busy4), .done(done4), .fail(fail4));

  logic        clk_ln_on = 1'b0;
  logic        m4_en, m4_we;
  logic [3:0]  m4_a;
  logic [15:0] m4_d;
  assign #(LAUNCH) {m4_en, m4_we, m4_a, m4_d} = {en4, we4, addr4, wdata4};

  cowslip #(.RECORD_PLUSARG("record_ln")) m4 (
    .CLK(clk_ln & clk_ln_on), .EN(m4_en), .WE(m4_we), .LN(1'b1), .A(m4_a), .D(m4_d), .Q(q4));

  int edge_ln = -1, done4_at = -1;
  always @(posedge clk_ln) begin
    if (rst_ln_n) edge_ln <= edge_ln + 1;
    #1;
    if (done4 && done4_at < 0) done4_at = edge_ln;
  end

  task automatic run_ln();
    repeat (2) @(posedge clk_ln);
    #2;
    clk_ln_on = 1'b1;
    rst_ln_n = 1'b1;
    while (!done4 && edge_ln < 60) @(posedge clk_ln);
    #2;
    check(done4 && !fail4, $sformatf("LN run: done = %b fail = %b", done4, fail4));
    check(done4_at == DONE_EDGE4, $sformatf("LN run: done at edge %0d, expected %0d", done4_at, DONE_EDGE4));
    check(m4.n_ln == 40 && m4.n_writes == 20 && m4.n_reads == 20,
          $sformatf("LN run: %0d LN accesses (%0d writes, %0d reads), expected 40 (20 and 20)",
                    m4.n_ln, m4.n_writes, m4.n_reads));
    check(m4.violations == 0, "LN run: the model reported a timing or pin violation");
    check(m4.last_access_ns > m4.access_ns(1) - 1e-3 && m4.last_access_ns < m4.access_ns(1) + 1e-3 &&
          m4.access_ns(1) > m4.access_ns(0),
          $sformatf("LN run: access %0.3f ns, the LN delays give %0.3f and must exceed fast (%0.3f)",
                    m4.last_access_ns, m4.access_ns(1), m4.access_ns(0)));
  endtask

  // ---- Closing -------------------------------------------------------------------------------
  initial begin
    fork
      run_fast();
      run_ln();
    join
    $display("march16_pass = %0d", march16_pass);
    $display("failures = %0d", failures);
    $display("tb_bist: %0d checks, %0d failed", checks, failures);
    $finish;
  end

  // A run that never ends has no closing line, which the driver reads as a failed bench.
  initial begin
    #(EDGE_LIMIT * PERIOD_FAST * 12);
    $display("tb_bist: simulation time limit reached");
    $finish;
  end

endmodule
