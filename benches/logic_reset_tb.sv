// Reset test of the logic: revlo_ctrl with revlo_bist, from an unknown start
`timescale 1ns/1ps

module logic_reset_tb;

  logic       clk, tm, we, re;
  logic [2:0] a;
  logic [7:0] d, q;
  wire  [2:0] word_select, fa;
  wire  [7:0] write_data;
  wire        read, write, done, fail;

  revlo_ctrl dut (
    .CLK(clk), .TM(tm), .A(a), .D(d), .WE(we), .RE(re), .Q(q),
    .AI(word_select), .DI(write_data), .RD(read), .WR(write),
    .DONE(done), .FAIL(fail), .FA(fa)
  );

  // ideal array behind the logic, so that the self-test reads what it wrote
  logic [7:0] array [8];

  always @(posedge clk) begin
    if (write === 1'b1) array[word_select] <= write_data;
    if (read === 1'b1) q <= array[word_select];
  end

  int unknown = 0, points = 0;

  task automatic look(string where);
    points++;
    if ($isunknown(word_select)) begin unknown++; $display("note: AI %b %s", word_select, where); end
    if ($isunknown(write_data))  begin unknown++; $display("note: DI %b %s", write_data, where); end
    if ($isunknown(read))        begin unknown++; $display("note: RD %b %s", read, where); end
    if ($isunknown(write))       begin unknown++; $display("note: WR %b %s", write, where); end
    if ($isunknown(done))        begin unknown++; $display("note: DONE %b %s", done, where); end
    if ($isunknown(fail))        begin unknown++; $display("note: FAIL %b %s", fail, where); end
    if ($isunknown(fa))          begin unknown++; $display("note: FA %b %s", fa, where); end
  endtask

  initial begin
    // Every flop and latch starts unknown. Drive the pins with CLK high, then give one low
    // phase: the latches open and TM low clears the self-test.
    #1;
    clk = 1; tm = 0; we = 0; re = 0; a = 3'd0; d = 8'h00; q = 8'h00;
    #9  clk = 0;
    #10 clk = 1;
    #1  look("after TM low and one low phase");
    forever #10 clk = ~clk;
  end

  initial begin
    @(posedge clk);
    repeat (2) @(posedge clk);
    #1 look("with TM held low");

    // self-test from its reset state
    @(negedge clk);
    #2 tm = 1;
    #1 look("as TM rises");
    @(posedge clk);
    #1 look("at the first edge of the run");
    for (int k = 0; k < 90; k++) begin
      @(posedge clk);
      if (k % 10 == 0) #1 look($sformatf("at cycle %0d of the run", k + 2));
    end
    #1 look($sformatf("at the end of the run, DONE %b", done));

    // back to normal mode: a write and a read through the pins
    @(negedge clk);
    #2 tm = 0; we = 1; a = 3'd3; d = 8'h5A;
    @(posedge clk);
    #1 look("at a normal-mode write");
    @(negedge clk);
    #2 we = 0; re = 1;
    @(posedge clk);
    #1 look("at a normal-mode read");

    $display("points = %0d", points);
    $display("unknown_outputs = %0d", unknown);
    $finish(0);
  end

endmodule
