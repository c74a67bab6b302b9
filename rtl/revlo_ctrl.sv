// Input latches, test mux and access decode of the macro, on VDDL. TM selects the self-test's
// A, D, WE and RE in front of the latches, which are transparent while CLK is low, so the array
// sees stable levels through the high phase. A write with RE high is a write (RD = RE & ~WE).
`timescale 1ns/100ps

module revlo_ctrl (
  input  logic       CLK,
  input  logic       TM,
  input  logic [2:0] A,
  input  logic [7:0] D,
  input  logic       WE,
  input  logic       RE,
  input  logic [7:0] Q,      // read data from the level shifters
  output logic [2:0] AI,
  output logic [7:0] DI,
  output logic       RD,
  output logic       WR,
  output logic       DONE,
  output logic       FAIL,
  output logic [2:0] FA
);

  logic [2:0] t_a;
  logic [7:0] t_d;
  logic       t_we, t_re;

  revlo_bist u_bist (
    .clk  (CLK),
    .tm   (TM),
    .q    (Q),
    .t_a  (t_a),
    .t_d  (t_d),
    .t_we (t_we),
    .t_re (t_re),
    .done (DONE),
    .fail (FAIL),
    .fa   (FA)
  );

  // Test mux.
  logic [2:0] m_a;
  logic [7:0] m_d;
  logic       m_we, m_re;

  assign m_a  = TM ? t_a  : A;
  assign m_d  = TM ? t_d  : D;
  assign m_we = TM ? t_we : WE;
  assign m_re = TM ? t_re : RE;

  // Input latches: transparent while CLK is low.
  logic [2:0] l_a;
  logic [7:0] l_d;
  logic       l_we, l_re;

  always_latch begin
    if (!CLK) begin
      l_a  = m_a;
      l_d  = m_d;
      l_we = m_we;
      l_re = m_re;
    end
  end

  assign AI = l_a;
  assign DI = l_d;
  assign WR = l_we;
  assign RD = l_re & ~l_we;

endmodule
