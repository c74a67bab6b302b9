// revlo_cosim: co-simulation top of the Revlo logic for ngspice d_cosim.
//
// One input vector and one output vector, so no co-simulation flow can
// reorder the ports. d_cosim maps its node list onto a vector from the
// left (most significant) index down: the first node of the input list is
// din[22], the last is din[0]. The bits are placed so that both node lists
// read in the pin order of spice/revlo_logic.spice:
//
//   din[22]     CLK          dout[17:15] AI[2:0]
//   din[21]     TM           dout[14:7]  DI[7:0]
//   din[20:18]  A[2:0]       dout[6]     RD
//   din[17:10]  D[7:0]       dout[5]     WR
//   din[9]      WE           dout[4]     DONE
//   din[8]      RE           dout[3]     FAIL
//   din[7:0]    Q[7:0]       dout[2:0]   FA[2:0]
//
// d_cosim input list:  CLK TM A2 A1 A0 D7..D0 WE RE Q7..Q0
// d_cosim output list: AI2 AI1 AI0 DI7..DI0 RD WR DONE FAIL FA2 FA1 FA0
// Time precision 100 ps: when ngspice rejects a time step after the co-simulator has
// advanced, the shim reports a time reversal if the step back is longer than one tick; the
// analog solver's step-backs are tens of picoseconds, and nothing in the logic is finer than
// 100 ps (no delays; d_cosim adds its own 20 ps output delay).
`timescale 1ns/100ps

module revlo_cosim (
  input  logic [22:0] din,
  output logic [17:0] dout
);

  revlo_ctrl u_ctrl (
    .CLK  (din[22]),
    .TM   (din[21]),
    .A    (din[20:18]),
    .D    (din[17:10]),
    .WE   (din[9]),
    .RE   (din[8]),
    .Q    (din[7:0]),
    .AI   (dout[17:15]),
    .DI   (dout[14:7]),
    .RD   (dout[6]),
    .WR   (dout[5]),
    .DONE (dout[4]),
    .FAIL (dout[3]),
    .FA   (dout[2:0])
  );

endmodule
