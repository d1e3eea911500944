// Real-number model of the Cowslip macro (16 words x 16 bits, fast and LN speeds).
//
// At each CLK rise the LN register takes the LN pin, and with EN high the interface registers
// take WE, A and D and the access starts. Its events follow at the times of the delay table:
// the wordline at t_clk + clk_to_wl (clk_to_wl_write for a write, which changes the array
// there), sense enable wl_to_sae later, and Q sae_to_q after that, while the bitlines are
// restored from the end of the wordline. Every event can be written to an event record with
// the counts of what really moved, for the switched-capacitance estimator.

`timescale 1ns/1ps

module cowslip #(
    parameter string RECORD_PLUSARG = "record"      // +record=FILE names the event record
) (
    input  logic        CLK,
    input  logic        EN,
    input  logic        WE,
    input  logic        LN,                         // 1 = low-noise speed
    input  logic [3:0]  A,
    input  logic [15:0] D,
    output logic [15:0] Q
);

  localparam int WORDS = 16;
  localparam int COLS  = 16;

  // Delay table
  localparam int CLK_TO_WL = 0;
  localparam int WL_TO_SAE = 1;
  localparam int SAE_TO_Q  = 2;
  localparam int WL_WIDTH  = 3;
  localparam int PRECHARGE = 4;
  localparam int CLK_TO_WL_WRITE = 5;                // a write's set waits for ctrl's copy of the D wires
  localparam int NDELAYS   = 6;

  // A name with no ln line in the table (or no table) takes fast x 2.5 in LN. The factor is
  // assumed, not measured: give the table ln lines from the block runs.
  localparam real LN_FACTOR_DEFAULT = 2.5;

  string delay_name [NDELAYS] = '{"clk_to_wl", "wl_to_sae", "sae_to_q", "wl_width", "precharge", "clk_to_wl_write"};
  real   delay_ns   [NDELAYS][2];                   // [name][speed], speed 0 = fast, 1 = ln

  // Array, stuck cells and the sense latch
  logic [COLS-1:0] mem        [WORDS];
  logic [COLS-1:0] stuck_mask [WORDS];
  logic [COLS-1:0] stuck_val  [WORDS];
  logic [COLS-1:0] qw;                              // sense latch output, before the way out

  // Interface registers
  logic            ln_r;
  logic            we_r;
  logic [3:0]      a_r;
  logic [COLS-1:0] d_r;
  logic            clock_on;                        // the gated clock is high this cycle

  // Activity and rule counters for benches
  int  n_writes   = 0;
  int  n_reads    = 0;
  int  n_ln       = 0;                              // accesses in the LN speed
  int  violations = 0;
  real ready_at   = 0.0;                            // bitlines of the last access restored
  real last_access_ns = 0.0;                        // CLK to Q of the last read

  int    record_fd = 0;
  string corner    = "tt";

  // Delays: the tt fast figures (4.3 ns CLK to Q) unless +delays=FILE gives a table
  initial begin
    string path, line, name, speed, extra;
    real   value;
    int    fd, n, k, s, lineno;
    bit    seen [NDELAYS][2];

    delay_ns[CLK_TO_WL][0] = 2.4;
    delay_ns[WL_TO_SAE][0] = 0.8;
    delay_ns[SAE_TO_Q][0]  = 1.1;
    delay_ns[WL_WIDTH][0]  = 1.2;
    delay_ns[PRECHARGE][0] = 1.0;
    delay_ns[CLK_TO_WL_WRITE][0] = 4.2;
    for (k = 0; k < NDELAYS; k++) begin
      seen[k][0] = 1'b0;
      seen[k][1] = 1'b0;
    end

    if ($value$plusargs("delays=%s", path)) begin
      fd = $fopen(path, "r");
      if (fd == 0) $fatal(1, "cowslip: cannot open the delay table %s", path);
      lineno = 0;
      while ($fgets(line, fd) != 0) begin
        lineno++;
        if (lineno == 1) begin
          if (line != "# cowslip delays v1\n" && line != "# cowslip delays v1")
            $fatal(1, "cowslip: %s does not begin with '# cowslip delays v1'", path);
          continue;
        end
        n = $sscanf(line, "%s", name);
        if (n <= 0 || name.substr(0, 0) == "#") continue;
        n = $sscanf(line, "%s %s %f %s", name, speed, value, extra);
        if (n != 3) $fatal(1, "cowslip: %s line %0d is not '<name> <speed> <ns>': %s", path, lineno, line);
        s = (speed == "fast") ? 0 : (speed == "ln") ? 1 : -1;
        if (s < 0) $fatal(1, "cowslip: %s line %0d: unknown speed %s", path, lineno, speed);
        if (!(value > 0.0)) $fatal(1, "cowslip: %s line %0d: delay %s is not positive", path, lineno, name);
        for (k = 0; k < NDELAYS; k++) if (name == delay_name[k]) break;
        if (k == NDELAYS) $fatal(1, "cowslip: %s line %0d: unknown delay %s", path, lineno, name);
        if (seen[k][s]) $fatal(1, "cowslip: %s line %0d: %s %s given twice", path, lineno, name, speed);
        delay_ns[k][s] = value;
        seen[k][s] = 1'b1;
      end
      $fclose(fd);
      if (lineno == 0) $fatal(1, "cowslip: the delay table %s is empty", path);
      for (k = 0; k < NDELAYS; k++)
        if (!seen[k][0]) $fatal(1, "cowslip: %s has no fast line for %s", path, delay_name[k]);
    end

    // LN: the table's ln line, else fast x 2.5 (see LN_FACTOR_DEFAULT)
    for (k = 0; k < NDELAYS; k++)
      if (!seen[k][1]) delay_ns[k][1] = delay_ns[k][0] * LN_FACTOR_DEFAULT;

    void'($value$plusargs("corner=%s", corner));
    if ($value$plusargs({RECORD_PLUSARG, "=%s"}, path)) begin
      record_fd = $fopen(path, "w");
      if (record_fd == 0) $fatal(1, "cowslip: cannot write the event record %s", path);
      $fdisplay(record_fd, "# cowslip events v1");
      $fdisplay(record_fd, "# corner %s", corner);
      $fflush(record_fd);
    end

    for (k = 0; k < WORDS; k++) begin
      stuck_mask[k] = '0;
      stuck_val[k]  = '0;
    end
    clock_on = 1'b0;

    // Without +preset every cell, latch and register powers up unknown. +preset starts them
    // all at 0, the start state of the whole-macro benches, so that a record of the same
    // schedule counts the same moves.
    if ($test$plusargs("preset")) begin
      for (k = 0; k < WORDS; k++) mem[k] = '0;
      qw   = '0;
      Q    = '0;
      ln_r = 1'b0;
      we_r = 1'b0;
      a_r  = '0;
      d_r  = '0;
    end
  end

  // Event record. Each event is noted when it starts: the bitlines split and a write's
  // columns are driven at the wordline, and the Q pairs start to cross at sense enable, when
  // the latch output moves (Q reaches the pin sae_to_q later).
  function automatic string speed_name(input bit ln);
    return ln ? "ln" : "fast";
  endfunction

  task automatic note(input string event_name, input bit ln, input int count);
    if (record_fd != 0 && count > 0) begin
      $fdisplay(record_fd, "%0.3f %s %s %0d", $realtime, event_name, speed_name(ln), count);
      $fflush(record_fd);
    end
  endtask

  // Bits that moved; an unknown old or new level counts as moved
  function automatic int moved(input logic [COLS-1:0] old_bits, input logic [COLS-1:0] new_bits);
    int n = 0;
    for (int i = 0; i < COLS; i++) if (old_bits[i] !== new_bits[i]) n++;
    return n;
  endfunction

  // Icarus 13 reads $isunknown of a concatenation as 1 even when every bit is known, so a
  // reduction XOR does the test.
  function automatic bit unknown(input logic [COLS-1:0] bits);
    return (^bits) === 1'bx;
  endfunction

  function automatic logic [COLS-1:0] stored(input int word, input logic [COLS-1:0] value);
    return (value & ~stuck_mask[word]) | (stuck_val[word] & stuck_mask[word]);
  endfunction

  task automatic violation(input string what);
    violations++;
    $display("cowslip %m: %0.3f ns: %s", $realtime, what);
  endtask

  function automatic real access_ns(input bit ln);
    return delay_ns[CLK_TO_WL][ln] + delay_ns[WL_TO_SAE][ln] + delay_ns[SAE_TO_Q][ln];
  endfunction

  // Fault injection for benches
  task automatic flip_bit(input int word, input int bit_index);
    mem[word][bit_index] = ~mem[word][bit_index];
    mem[word] = stored(word, mem[word]);
  endtask

  task automatic stick_bit(input int word, input int bit_index, input bit value);
    stuck_mask[word][bit_index] = 1'b1;
    stuck_val[word][bit_index]  = value;
    mem[word] = stored(word, mem[word]);
  endtask

  task automatic release_stuck();
    for (int k = 0; k < WORDS; k++) stuck_mask[k] = '0;
  endtask

  // One access, timed from its CLK rise
  task automatic access(input bit write, input logic [3:0] addr, input logic [COLS-1:0] data,
                        input bit ln, input real t_clk);
    real t_wl, t_sae, t_q, t_end;
    logic [COLS-1:0] word;

    t_wl  = t_clk + delay_ns[write ? CLK_TO_WL_WRITE : CLK_TO_WL][ln];
    t_sae = t_wl  + delay_ns[WL_TO_SAE][ln];
    t_q   = t_sae + delay_ns[SAE_TO_Q][ln];
    t_end = t_wl  + delay_ns[WL_WIDTH][ln];

    #(t_wl - $realtime);
    note("wordline", ln, 1);
    if (write) begin
      note("write", ln, COLS);
      mem[addr] = stored(addr, data);
    end else begin
      note("bitline", ln, COLS);
    end

    fork
      begin
        #(t_end - $realtime);
        note("precharge", ln, COLS);
      end
      if (!write) begin
        #(t_sae - $realtime);
        note("sae", ln, 1);
        word = stored(addr, mem[addr]);
        note("q", ln, moved(qw, word));
        qw = word;
        #(t_q - $realtime);
        Q = word;
        last_access_ns = t_q - t_clk;
      end
    join
  endtask

  // Interface registers
  always @(posedge CLK) begin : launch
    int   toggled;
    real  t_clk;
    logic ln_next;

    t_clk   = $realtime;
    ln_next = LN;
    toggled = (ln_next !== ln_r);
    if (ln_next !== 1'b0 && ln_next !== 1'b1) violation("LN unknown at CLK rise");
    ln_r = ln_next;

    if (EN !== 1'b0 && EN !== 1'b1) violation("EN unknown at CLK rise");
    clock_on = (EN === 1'b1);
    if (clock_on) begin
      toggled += (WE !== we_r) + moved({12'b0, a_r}, {12'b0, A}) + (WE === 1'b1 ? moved(d_r, D) : 0);
      if (t_clk < ready_at) violation("access starts before the last one's bitlines are restored");
      if (unknown({11'b0, WE, A})) violation("WE or A unknown at an enabled CLK rise");
      we_r = WE;
      a_r  = A;
      if (WE === 1'b1) d_r = D;  // write clock gate: D registers take write edges alone
    end
    note("launch", ln_r, toggled);
    note("crossing", ln_r, toggled + (clock_on ? 1 : 0));

    if (clock_on && !unknown({11'b0, we_r, a_r})) begin
      if (we_r) n_writes++;
      else n_reads++;
      if (ln_r) n_ln++;
      ready_at = t_clk + delay_ns[we_r ? CLK_TO_WL_WRITE : CLK_TO_WL][ln_r] + delay_ns[WL_WIDTH][ln_r] + delay_ns[PRECHARGE][ln_r];
      fork
        access(we_r, a_r, d_r, ln_r, t_clk);
      join_none
    end
  end

  // The clock pair crosses back down at the fall of the gated clock
  always @(negedge CLK) begin
    if (clock_on) note("crossing", ln_r, 1);
    clock_on = 1'b0;
  end

endmodule
