// Self-checking testbench of the logic around the model
`timescale 1ns/1ps

module logic_tb;

  real  vddm = 1.14, vddl = 1.8, vref = 0.99;
  `include "model_pins.svh"

  int checks = 0, failures = 0;

  task automatic check(bit ok, string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("fail: %s at %0t ps", what, $time);
    end
  endtask

  task automatic write_word(logic [2:0] word, logic [7:0] data);
    access(1, 0, word, data);
  endtask

  task automatic read_expect(logic [2:0] word, logic [7:0] want);
    access(0, 1, word, 0);
    @(negedge clk);
    check(q === want, $sformatf("read of word %0d gave %h, want %h", word, q, want));
  endtask

  // a cycle with no read; Q must keep the last read
  task automatic hold_expect(logic write_enable, logic [2:0] word, logic [7:0] data, logic [7:0] want);
    access(write_enable, 0, word, data);
    @(negedge clk);
    check(q === want, $sformatf("Q %h after a %s, want %h held", q,
                                write_enable ? "write" : "idle cycle", want));
  endtask

  function automatic logic [7:0] checkerboard(int word, bit inverse);
    return ((word % 2) ^ inverse) ? 8'hAA : 8'h55;
  endfunction

  // March C- as the array must see it
  // an operation as {read, word, data}; Icarus keeps no queue of structs
  typedef logic [11:0] operation_t;

  operation_t expected [$];

  task automatic element(bit down, bit first_read, logic [7:0] first_data,
                         bit has_second, logic [7:0] second_data);
    for (int k = 0; k < 8; k++) begin
      logic [2:0] w = down ? 7 - k : k;
      expected.push_back({first_read, w, first_data});
      if (has_second) expected.push_back({1'b0, w, second_data});
    end
  endtask

  task automatic march_c_minus();
    expected.delete();
    element(0, 0, 8'h00, 0, 0);       // up(w0)
    element(0, 1, 8'h00, 1, 8'hFF);   // up(r0,w1)
    element(0, 1, 8'hFF, 1, 8'h00);   // up(r1,w0)
    element(1, 1, 8'h00, 1, 8'hFF);   // down(r0,w1)
    element(1, 1, 8'hFF, 1, 8'h00);   // down(r1,w0)
    element(0, 1, 8'h00, 0, 0);       // up(r0)
  endtask

  // operations reaching the array in test mode
  int operation_errors = 0;

  function automatic string describe(operation_t op);
    string kind = "write";
    if (op[11]) kind = "read";
    return $sformatf("%s of word %0d data %h", kind, op[10:8], op[7:0]);
  endfunction

  operation_t seen, want;

  always @(posedge clk) if (tm === 1'b1 && (dut.read || dut.write)) begin
    seen = {dut.read, dut.word_select, dut.write_data};
    if (expected.size() == 0) begin
      operation_errors++;
      $display("fail: test mode %s after March C- ended", describe(seen));
    end else begin
      want = expected.pop_front();
      // a read's data lines are not used
      if (want[11]) seen[7:0] = want[7:0];
      if (seen !== want) begin
        operation_errors++;
        $display("fail: test mode %s, want %s", describe(seen), describe(want));
      end
    end
  end

  // One self-test run from TM rising: DONE within 100 cycles, every operation as March
  // C- orders it, nothing after DONE.
  task automatic self_test(bit fail_expected, logic [2:0] address_expected, string what);
    int cycles = 0, errors_at_start = operation_errors;
    march_c_minus();
    @(negedge clk);
    #2 tm = 1;
    while (done !== 1'b1 && cycles < 100) begin
      @(posedge clk);
      cycles++;
    end
    repeat (10) @(posedge clk);
    #1;
    check(done === 1'b1, $sformatf("%s: DONE %b after %0d cycles", what, done, cycles));
    check(expected.size() == 0, $sformatf("%s: %0d operations left at DONE", what, expected.size()));
    check(operation_errors == errors_at_start, $sformatf("%s: operations out of order", what));
    check(fail === fail_expected, $sformatf("%s: FAIL %b, want %b", what, fail, fail_expected));
    if (fail_expected)
      check(fa === address_expected, $sformatf("%s: FA %0d, want %0d", what, fa, address_expected));
  endtask

  task automatic test_mode_off(string what);
    @(negedge clk);
    #2 tm = 0;
    repeat (3) @(posedge clk);
    #1 check(done === 1'b0 && fail === 1'b0 && fa === 3'd0,
             $sformatf("%s: DONE %b FAIL %b FA %0d with TM low", what, done, fail, fa));
  endtask

  int errors_before_cut;

  initial begin
    // normal mode
    repeat (2) @(posedge clk);
    #1 check(q === 8'hxx, $sformatf("Q %h before the first read, want unknown", q));
    check(done === 1'b0 && fail === 1'b0 && fa === 3'd0, "test outputs high with TM low");

    for (int inverse = 0; inverse < 2; inverse++) begin
      for (int w = 0; w < 8; w++) write_word(w, checkerboard(w, inverse));
      for (int w = 0; w < 8; w++) read_expect(w, checkerboard(w, inverse));
    end

    for (int b = 0; b < 8; b++) begin
      for (int w = 0; w < 8; w++) write_word(w, 8'h01 << ((w + b) % 8));
      for (int w = 0; w < 8; w++) read_expect(w, 8'h01 << ((w + b) % 8));
    end

    // write with RE high: a write, Q kept
    read_expect(2, 8'h02);
    access(1, 1, 5, 8'h3C);
    @(negedge clk);
    check(q === 8'h02, $sformatf("Q %h after a write with RE high, want 02 held", q));
    read_expect(5, 8'h3C);

    // Q holds through writes and idle cycles
    hold_expect(1, 6, 8'hC3, 8'h3C);
    hold_expect(0, 0, 0, 8'h3C);
    hold_expect(0, 0, 0, 8'h3C);
    hold_expect(1, 0, 8'h0F, 8'h3C);
    read_expect(6, 8'hC3);
    read_expect(0, 8'h0F);
    access(0, 0, 0, 0);

    // self-test: held in reset, a run, a run cut short, a second run
    repeat (5) @(posedge clk);
    #1 check(done === 1'b0 && fail === 1'b0, "DONE or FAIL high with TM held low");
    self_test(0, 0, "first run");
    test_mode_off("after the first run");

    // TM low in mid-run must restart March C- from its first operation.
    march_c_minus();
    errors_before_cut = operation_errors;
    @(negedge clk);
    #2 tm = 1;
    repeat (30) @(posedge clk);
    @(negedge clk);
    #2 tm = 0;
    check(operation_errors == errors_before_cut, "run cut short: operations out of order");
    repeat (3) @(posedge clk);
    #1 check(done === 1'b0 && fail === 1'b0, "DONE or FAIL after a run cut short");
    self_test(0, 0, "run after one cut short");
    test_mode_off("after the second run");

    // planted stuck cells, forced on the model's array
    force dut.array[5][3] = 1'b1;
    self_test(1, 5, "word 5 bit 3 stuck at 1");
    release dut.array[5][3];
    test_mode_off("after the stuck-at-1 run");

    force dut.array[2][7] = 1'b0;
    self_test(1, 2, "word 2 bit 7 stuck at 0");
    release dut.array[2][7];
    test_mode_off("after the stuck-at-0 run");

    // Two stuck cells: FA must keep the first failing word, which is also the first read
    // to fail, while word 6 fails last.
    force dut.array[1][0] = 1'b1;
    force dut.array[6][4] = 1'b1;
    self_test(1, 1, "words 1 and 6 stuck at 1");
    release dut.array[1][0];
    release dut.array[6][4];
    test_mode_off("after the two-cell run");

    self_test(0, 0, "run after the stuck cells");
    test_mode_off("at the end");

    check(dut.errors == 0, $sformatf("%0d errors flagged by the model", dut.errors));
    $display("checks = %0d", checks);
    $display("failures = %0d", failures + operation_errors);
    $finish(0);
  end

endmodule
