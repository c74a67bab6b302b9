// LFSR-driven strike campaign in the model: a strike on a random cell during hold, then a
// read of that word after its recovery window and of every other word
`timescale 1ns/1ps

module strike_campaign;

  real  vddm = 1.14, vddl = 1.8, vref;
  `include "model_pins.svh"

  // Galois LFSR, x^32 + x^22 + x^2 + x + 1, one new bit a step
  logic [31:0] lfsr;

  function automatic int draw(int bits);
    int value = 0;
    for (int k = 0; k < bits; k++) begin
      lfsr = lfsr[0] ? (lfsr >> 1) ^ 32'h80200003 : lfsr >> 1;
      value = (value << 1) | lfsr[0];
    end
    return value;
  endfunction

  logic [7:0] stored [8];
  int strikes [4][2], errors [4][2];
  int reads = 0, other_errors = 0, refused = 0;

  function automatic bit read_ok(logic [2:0] word);
    return q === stored[word];
  endfunction

  task automatic read_word(logic [2:0] word);
    access(0, 1, word, 0);
    @(negedge clk);
    reads++;
  endtask

  initial begin
    int total, word, column, node, state, offset;
    logic [7:0] data;
    real recovery;

    if (!$value$plusargs("strikes=%d", total)) total = 10000;
    if (!$value$plusargs("seed=%h", lfsr)) lfsr = 32'h1D872B41;
    void'($value$plusargs("vddl=%f", vddl));
    vref = vddm - 0.15;

    if (dut.worst_recovery_ns(vddm) < 0) begin
      $display("note: the table has no recovery at VDDM %.2f V", vddm);
      $display("recovery_supply = 0");
      $finish(0);
    end
    $display("recovery_supply = 1");

    for (int w = 0; w < 8; w++) begin
      stored[w] = draw(8);
      access(1, 0, w, stored[w]);
    end

    for (int s = 0; s < total; s++) begin
      word   = draw(3);
      column = draw(3);
      node   = draw(2);
      state  = draw(1);
      offset = draw(3);
      data   = draw(8);
      data[column] = state;
      stored[word] = data;
      access(1, 0, word, data);

      // strike in the low phase, 1 to 8 ns after the falling edge
      @(negedge clk);
      #(1 + offset);
      dut.strike(word, column, revlo_params::node_name(node), recovery);
      strikes[node][state]++;
      if (recovery < 0) begin
        refused++;
        continue;
      end
      #(recovery);

      read_word(word);
      if (!read_ok(word)) begin
        errors[node][state]++;
        $display("fail: strike %0d on word %0d bit %0d node %s holding %0d: read %h, want %h",
                 s, word, column, revlo_params::node_name(node), state, q, stored[word]);
      end
      for (int w = 0; w < 8; w++) if (w != word) begin
        read_word(w);
        if (!read_ok(w)) begin
          other_errors++;
          $display("fail: strike %0d on word %0d: word %0d read %h, want %h",
                   s, word, w, q, stored[w]);
        end
      end
    end

    $display("strikes = %0d", total);
    $display("reads = %0d", reads);
    for (int n = 0; n < 4; n++)
      for (int b = 0; b < 2; b++) begin
        $display("strikes_%s_%0d = %0d", revlo_params::node_name(n), b, strikes[n][b]);
        $display("errors_%s_%0d = %0d", revlo_params::node_name(n), b, errors[n][b]);
      end
    $display("other_errors = %0d", other_errors);
    $display("refused = %0d", refused);
    $display("model_errors = %0d", dut.errors);
    $finish(0);
  end

endmodule
