// One point of the March sweep: the self-test in the model at +vddm and +vddl
`timescale 1ns/1ps

module march_sweep;

  real  vddm, vddl, vref;
  logic clk = 0, tm = 0;
  wire  [7:0] q;
  wire  done, fail;
  wire  [2:0] fa;
  int   cycles = 0;

  revlo_model dut (
    .VDDM(vddm), .VDDL(vddl), .VREF(vref),
    .CLK(clk), .TM(tm), .WE(1'b0), .RE(1'b0), .A(3'd0), .D(8'h00),
    .Q(q), .DONE(done), .FAIL(fail), .FA(fa)
  );

  always #10 clk = ~clk;

  initial begin
    if (!$value$plusargs("vddm=%f", vddm)) $fatal(1, "march_sweep: no +vddm=V");
    if (!$value$plusargs("vddl=%f", vddl)) $fatal(1, "march_sweep: no +vddl=V");
    vref = vddm - 0.15;
    repeat (2) @(posedge clk);
    @(negedge clk);
    #2 tm = 1;
    while (done !== 1'b1 && cycles < 120) begin
      @(posedge clk);
      cycles++;
    end
    #1;
    $display("done = %0d", done === 1'b1);
    $display("fail = %0d", fail !== 1'b0);
    $display("fail_address = %0d", (fa === 3'bxxx) ? 0 : fa);
    $display("outside = %0d", dut.errors > 0);
    $display("cycles = %0d", cycles);
    $finish(0);
  end

endmodule
