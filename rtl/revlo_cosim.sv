// Co-simulation top of the logic for d_cosim
`timescale 1ns/100ps

// One input and one output vector, so that no co-simulation flow can reorder ports. d_cosim
// maps its node lists from the top bit down, so din[22] is CLK and dout[17] is AI2, in the pin
// order of revlo_logic. The 100 ps precision keeps an analog step-back within one tick, which
// the Icarus shim would otherwise report as a time reversal.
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
