// Access bench of the model: 20 ns cycle, VREF at VDDM - 0.15 V
`timescale 1ns/1ps

module model_access;

  real  vddm, vddl, vref;
  `include "model_pins.svh"

  // last change of each Q bit
  realtime changed [8];
  for (genvar b = 0; b < 8; b++) begin : watch
    always @(q[b]) changed[b] = $realtime;
  end

  int  problems = 0;
  real access_worst = 0;

  // Every bit must change, so the read is a 0 after 1 or a 1 after 0 on each of them.
  task automatic read_check(logic [2:0] word, logic [7:0] want);
    realtime rise;
    logic [7:0] previous;
    @(negedge clk);
    previous = q;
    #2;
    we = 0;
    re = 1;
    a  = word;
    @(posedge clk);
    rise = $realtime;
    @(negedge clk);
    if (q !== want || previous !== ~want) begin
      $display("note: read of word %0d gave %h after %h, want %h after %h",
               word, q, previous, want, ~want);
      problems++;
    end
    for (int b = 0; b < 8; b++)
      if (changed[b] - rise > access_worst) access_worst = changed[b] - rise;
  endtask

  initial begin
    if (!$value$plusargs("vddm=%f", vddm)) $fatal(1, "model_access: no +vddm=V");
    if (!$value$plusargs("vddl=%f", vddl)) $fatal(1, "model_access: no +vddl=V");
    vref = vddm - 0.15;

    // 0x00 in even words and 0xFF in odd ones, read in turn, then the inverse
    for (int w = 0; w < 8; w++) access(1, 0, w, (w % 2) ? 8'hFF : 8'h00);
    access(0, 1, 7, 0);
    for (int w = 0; w < 8; w++) read_check(w, (w % 2) ? 8'hFF : 8'h00);
    for (int w = 0; w < 8; w++) access(1, 0, w, (w % 2) ? 8'h00 : 8'hFF);
    access(0, 1, 7, 0);
    for (int w = 0; w < 8; w++) read_check(w, (w % 2) ? 8'h00 : 8'hFF);
    @(negedge clk);

    if (dut.errors > 0 || problems > 0)
      $fatal(1, "model_access: %0d model errors, %0d wrong reads", dut.errors, problems);

    $display("access_ns = %.4f", access_worst);
    $display("t_sae_ns = %.4f", revlo_params::at(revlo_params::T_SAE, vddm, vddl));
    $display("t_sense_ns = %.4f", revlo_params::at(revlo_params::T_SENSE, vddm, vddl));
    $display("t_shift_ns = %.4f", revlo_params::at(revlo_params::T_SHIFT, vddm, vddl));
    $display("t_rwl_ns = %.4f", revlo_params::at(revlo_params::T_RWL, vddm, vddl));
    $display("margin_mv = %.4f", dut.margin_mv(vddm, vddl));
    $display("write_ns = %.4f", dut.write_ns(vddm, vddl));
    $display("leakage_na_per_bit = %.4f", dut.hold_current_na() / 64);
    if (dut.worst_recovery_ns(1.14) >= 0) begin
      if (dut.recovery_unbounded(1.14))
        $display("note: a struck node was not back on its side by the end of the %.0f ns strike window; strike_recovery_ns is that window, the least it can be",
                 revlo_params::strike_window_ns);
      $display("strike_recovery_ns = %.4f", dut.worst_recovery_ns(1.14));
    end
    $finish(0);
  end

endmodule
