// Pins, model and 50 MHz clock of the model's testbenches; the bench declares vddm, vddl, vref

  logic clk = 0, tm = 0, we = 0, re = 0;
  logic [2:0] a = 0;
  logic [7:0] d = 0;
  wire  [7:0] q;
  wire  done, fail;
  wire  [2:0] fa;

  revlo_model dut (
    .VDDM(vddm), .VDDL(vddl), .VREF(vref),
    .CLK(clk), .TM(tm), .WE(we), .RE(re), .A(a), .D(d),
    .Q(q), .DONE(done), .FAIL(fail), .FA(fa)
  );

  always #10 clk = ~clk;

  // normal mode: pins change 2 ns after the falling edge, the access runs at the next rise
  task automatic access(logic write_enable, logic read_enable, logic [2:0] word, logic [7:0] data);
    @(negedge clk);
    #2;
    we = write_enable;
    re = read_enable;
    a  = word;
    d  = data;
    @(posedge clk);
  endtask
