// March C- self-test controller for the Cowslip 16-word x 16-bit macro.
//
//   M0 up(w0)  M1 up(r0,w1)  [idle]  M2 up(r1,w0)  M3 down(r0,w1)  M4 down(r1,w0)  M5 up(r0)
//
// over WORDS words (4 for the whole-circuit run, 16 for the full March), word data 0 = 16'h0000
// and 1 = 16'hFFFF. One clock (clk, rising edge), synchronous active-low reset, every output a
// flop, no latches. Plain enough for Yosys read_slang and the stock flow at 10 ns.
//
// Timing against the macro (fast speed, 10 ns period):
//   edge k    the controller launches en/we/addr/wdata for one access (from its flops, so the
//             pins change just after CLK rising, as the macro's setup and hold expect);
//   edge k+1  the macro registers them and starts the access; on a read, Q is valid at most
//             6 ns later and held until the next read;
//   edge k+2  the controller compares rdata with the expected word.
// So a read is checked two edges after it was launched: chk_v/chk_one below are the one stage
// between launch and compare, loaded at edge k+1 from the launched access itself. The compare at
// edge k+2 reads Q from the access of edge k+1 only; an access starting at edge k+2 changes Q
// after that edge, never at it.
//
// One idle cycle (en = 0) sits between M1 and M2. During it we = 1, addr = 0 and wdata = 0: the
// words all hold 1 there, so a stray access made from the idle cycle would write 0 into word 0,
// and M2's first read (r1 of word 0) would miscompare.
//
// Cycle count from the first edge with rst_n = 1 and start = 1: that edge leaves S_IDLE, edges
// 1 .. 10*WORDS+1 launch the accesses and the idle cycle, and done rises at edge 10*WORDS+3
// together with the last compare (edge 43 for WORDS = 4, edge 163 for WORDS = 16).
// done and fail are sticky until reset; fail rises at the edge of the first miscompare.

`timescale 1ns/1ps

module march_bist #(
    parameter int WORDS = 4                   // 4 or 16 (any 2 .. 16 works)
) (
    input  logic        clk,
    input  logic        rst_n,                // synchronous, active low
    input  logic        start,                // level: the March starts at the first edge it is 1
    output logic        en,                   // access enable to the macro
    output logic        we,                   // 1 = write, 0 = read
    output logic [3:0]  addr,
    output logic [15:0] wdata,
    input  logic [15:0] rdata,                // macro Q
    output logic        busy,
    output logic        done,
    output logic        fail
);

  // Elaboration check: the address is 4 bits wide.
  if (WORDS < 2 || WORDS > 16) begin : g_words_check
    $error("march_bist: WORDS must be 2 .. 16");
  end

  localparam logic [3:0] LAST = 4'(WORDS - 1);

  // States.
  localparam logic [2:0] S_IDLE   = 3'd0;     // after reset, waits for start
  localparam logic [2:0] S_RUN    = 3'd1;     // launches one access each edge
  localparam logic [2:0] S_GAP    = 3'd2;     // launches the idle cycle between M1 and M2
  localparam logic [2:0] S_FLUSH1 = 3'd3;     // last read registered by the macro at this edge
  localparam logic [2:0] S_FLUSH2 = 3'd4;     // last compare at this edge; done rises
  localparam logic [2:0] S_DONE   = 3'd5;

  logic [2:0] state;
  logic [2:0] elem;                           // March element 0 .. 5 of the next access
  logic [3:0] idx;                            // word count within the element, 0 .. WORDS-1
  logic       ph;                             // 0: first operation of the pair, 1: second
  logic       wbit;                           // wdata is 16 copies of this bit
  logic       exp_one;                        // expected word of the launched read: 1 = FFFF
  logic       chk_v;                          // a read was registered by the macro last edge
  logic       chk_one;                        // its expected word

  // Decode of the next access (elem, idx, ph).
  logic       op_we, op_one, op_down, op_pair, last_op, end_m1;
  logic [3:0] op_addr;

  always_comb begin
    op_pair = (elem != 3'd0) && (elem != 3'd5);              // M1..M4 have two operations
    op_down = (elem == 3'd3) || (elem == 3'd4);
    op_we   = (elem == 3'd0) || ph;                          // M0 writes; the pair's second op writes
    // Data bit: M1, M3 read 0 then write 1; M2, M4 read 1 then write 0; M0 writes 0; M5 reads 0.
    op_one  = ((elem == 3'd1) || (elem == 3'd3)) ?  ph :
              ((elem == 3'd2) || (elem == 3'd4)) ? ~ph : 1'b0;
    op_addr = op_down ? (LAST - idx) : idx;
    last_op = (elem == 3'd5) && (idx == LAST);
    end_m1  = (elem == 3'd1) && (idx == LAST) && ph;
  end

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      state   <= S_IDLE;
      elem    <= 3'd0;
      idx     <= 4'd0;
      ph      <= 1'b0;
      en      <= 1'b0;
      we      <= 1'b0;
      addr    <= 4'd0;
      wbit    <= 1'b0;
      exp_one <= 1'b0;
      chk_v   <= 1'b0;
      chk_one <= 1'b0;
      busy    <= 1'b0;
      done    <= 1'b0;
      fail    <= 1'b0;
    end else begin
      // Read pipeline. chk_v/chk_one take the access launched at the previous edge, which the
      // macro registers at this edge; the compare below uses the values taken one edge earlier.
      chk_v   <= en && !we;
      chk_one <= exp_one;
      if (chk_v && (rdata != {16{chk_one}}))
        fail <= 1'b1;                                        // sticky miscompare

      case (state)
        S_IDLE: begin
          en <= 1'b0;
          if (start) begin
            state <= S_RUN;
            busy  <= 1'b1;
          end
        end

        S_RUN: begin
          en      <= 1'b1;
          we      <= op_we;
          addr    <= op_addr;
          if (op_we) wbit <= op_one;                         // wdata holds through reads
          exp_one <= op_one;
          // Advance to the next access.
          if (op_pair && !ph) begin
            ph <= 1'b1;
          end else begin
            ph <= 1'b0;
            if (idx == LAST) begin
              idx  <= 4'd0;
              elem <= elem + 3'd1;
            end else begin
              idx  <= idx + 4'd1;
            end
          end
          if (last_op)     state <= S_FLUSH1;
          else if (end_m1) state <= S_GAP;
        end

        S_GAP: begin
          // Idle cycle: en = 0 with a write of 0 to word 0 on the other pins (see header).
          en    <= 1'b0;
          we    <= 1'b1;
          addr  <= 4'd0;
          wbit  <= 1'b0;
          state <= S_RUN;
        end

        S_FLUSH1: begin
          en    <= 1'b0;
          state <= S_FLUSH2;
        end

        S_FLUSH2: begin
          en    <= 1'b0;
          busy  <= 1'b0;
          done  <= 1'b1;                                     // with the last compare
          state <= S_DONE;
        end

        default: begin                                       // S_DONE, and any unused code
          en    <= 1'b0;
          state <= S_DONE;
        end
      endcase
    end
  end

  assign wdata = {16{wbit}};

endmodule
