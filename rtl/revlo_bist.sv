// March C- self-test of the 8 x 8 array: {up(w0); up(r0,w1); up(r1,w0); down(r0,w1);
// down(r1,w0); up(r0)} on backgrounds 8'h00 and 8'hFF, one operation a cycle. Each
// operation is presented after a rising edge, passes the input latches in the low phase and
// runs in the next high phase, and a read's Q is compared at the edge after that. FAIL is
// sticky with FA the first failing word, and TM low holds every flop in reset.
`timescale 1ns/100ps

module revlo_bist (
  input  logic       clk,
  input  logic       tm,        // test mode: 0 = hold in reset, 1 = run once
  input  logic [7:0] q,         // read data back from the macro
  output logic [2:0] t_a,       // self-test address
  output logic [7:0] t_d,       // self-test write data
  output logic       t_we,      // self-test write
  output logic       t_re,      // self-test read
  output logic       done,
  output logic       fail,
  output logic [2:0] fa         // first failing address
);

  typedef enum logic [1:0] {S_IDLE = 2'd0, S_RUN = 2'd1, S_FIN = 2'd2} run_t;

  run_t       st;
  logic [2:0] elem;   // March element 0..5
  logic       sub;    // operation within the element: 0 = first, 1 = second
  logic [2:0] addr;

  logic       chk_v;  // previous cycle was a read
  logic       chk_bg; // its expected background (0 -> 8'h00, 1 -> 8'hFF)
  logic [2:0] chk_a;  // its address

  logic       done_q, fail_q;
  logic [2:0] fa_q;

  // Decode of the current operation.
  logic op_rd, op_bg, down, last_op, last_addr;

  always_comb begin
    // Elements 1..4 are (read, write), elements 0 and 5 a single op.
    op_rd = (elem != 3'd0) && !sub;
    case (elem)
      3'd1, 3'd3: op_bg = sub;    // r0, w1
      3'd2, 3'd4: op_bg = !sub;   // r1, w0
      default:    op_bg = 1'b0;   // w0 / r0
    endcase
    down      = (elem == 3'd3) || (elem == 3'd4);
    last_op   = (elem == 3'd0) || (elem == 3'd5) || sub;
    last_addr = down ? (addr == 3'd0) : (addr == 3'd7);
  end

  always_ff @(posedge clk or negedge tm) begin
    if (!tm) begin
      st   <= S_IDLE;
      elem <= 3'd0;
      sub  <= 1'b0;
      addr <= 3'd0;
    end else begin
      case (st)
        S_IDLE: st <= S_RUN;          // idle cycle: first edge after TM rise
        S_RUN: begin
          if (!last_op) begin
            sub <= 1'b1;
          end else begin
            sub <= 1'b0;
            if (!last_addr) begin
              addr <= down ? addr - 3'd1 : addr + 3'd1;
            end else if (elem == 3'd5) begin
              st <= S_FIN;
            end else begin
              elem <= elem + 3'd1;
              // elements 3 and 4 run downward from word 7
              addr <= (elem == 3'd2 || elem == 3'd3) ? 3'd7 : 3'd0;
            end
          end
        end
        default: st <= S_FIN;         // S_FIN holds until TM falls
      endcase
    end
  end

  // Read-check pipeline and result registers.
  // Case inequality: an unknown Q in simulation counts as a miscompare
  // (synthesises as a plain inequality).
  logic miscmp;
  assign miscmp = chk_v && (q !== {8{chk_bg}});

  always_ff @(posedge clk or negedge tm) begin
    if (!tm) begin
      chk_v  <= 1'b0;
      chk_bg <= 1'b0;
      chk_a  <= 3'd0;
      done_q <= 1'b0;
      fail_q <= 1'b0;
      fa_q   <= 3'd0;
    end else begin
      chk_v  <= (st == S_RUN) && op_rd;
      chk_bg <= op_bg;
      chk_a  <= addr;
      if (miscmp && !fail_q) fa_q <= chk_a;
      if (miscmp) fail_q <= 1'b1;
      if (st == S_FIN) done_q <= 1'b1;
    end
  end

  // To the test mux. Idle and finished states present no operation.
  assign t_a  = addr;
  assign t_d  = {8{op_bg && (st == S_RUN)}};
  assign t_we = (st == S_RUN) && !op_rd;
  assign t_re = (st == S_RUN) && op_rd;

  assign done = done_q & tm;
  assign fail = fail_q & tm;
  assign fa   = fa_q & {3{tm}};

endmodule
