// Real-number model of the Revlo macro at its pins. The logic is the product's own
// revlo_ctrl (with revlo_bist); the array, the read path and the write path take their times
// and margins from the corner's parameter table, interpolated in VDDM and VDDL. Outside the
// table's rectangle, or with VREF off VDDM - 0.15 V, the model reports the excursion and drives
// Q unknown instead of extrapolating.
`timescale 1ns/1ps

module revlo_model (
  input  real        VDDM,
  input  real        VDDL,
  input  real        VREF,
  input  logic       CLK,
  input  logic       TM,
  input  logic       WE,
  input  logic       RE,
  input  logic [2:0] A,
  input  logic [7:0] D,
  output logic [7:0] Q,
  output logic       DONE,
  output logic       FAIL,
  output logic [2:0] FA
);

  import revlo_params::*;

  localparam real VREF_BELOW_VDDM = 0.15;
  localparam real VREF_TOLERANCE  = 0.010;

  // logic, as in the macro
  logic [2:0] word_select;
  logic [7:0] write_data;
  logic       read, write;

  revlo_ctrl u_ctrl (
    .CLK  (CLK),
    .TM   (TM),
    .A    (A),
    .D    (D),
    .WE   (WE),
    .RE   (RE),
    .Q    (Q),
    .AI   (word_select),
    .DI   (write_data),
    .RD   (read),
    .WR   (write),
    .DONE (DONE),
    .FAIL (FAIL),
    .FA   (FA)
  );

  // Array as a packed array, word w at array[w], so that a testbench can force a single
  // cell (Icarus cannot force a word of an unpacked array).
  logic [7:0][7:0] array = 'x;
  realtime         struck_until [8][8];

  initial begin
    load_from_plusarg();
    Q = 'x;
  end

  // flags for the benches
  bit rails_bad = 0;   // an excursion is in progress
  int errors = 0;      // excursions and refused strikes so far

  // equations
  function automatic real access_ns(real vddm, real vddl);
    return at(T_SAE, vddm, vddl) + at(T_SENSE, vddm, vddl) + at(T_SHIFT, vddm, vddl);
  endfunction

  function automatic real margin_mv(real vddm, real vddl);
    real m0 = at(MARGIN0, vddm, vddl), m1 = at(MARGIN1, vddm, vddl);
    return (m0 < m1) ? m0 : m1;
  endfunction

  function automatic real write_ns(real vddm, real vddl);
    real w0 = at(T_WRITE0, vddm, vddl), w1 = at(T_WRITE1, vddm, vddl);
    return (w0 > w1) ? w0 : w1;
  endfunction

  // A read is sound when the margin is positive and the wordline is up before SAE. SAE
  // after the falling clock edge is checked when SAE comes.
  function automatic bit read_sound(real vddm, real vddl);
    return margin_mv(vddm, vddl) > 0 && at(T_RWL, vddm, vddl) < at(T_SAE, vddm, vddl);
  endfunction

  // array hold current in nA at the present rails
  function automatic real hold_current_na();
    load_from_plusarg();
    if (!in_range(VDDM, VDDL)) return $bitstoreal(64'h7ff8000000000000);
    return 64 * at(LEAK, VDDM, VDDL);
  endfunction

  // Worst recovery of any struck node at vddm, or -1 when the table has no such supply. A
  // node that was not back within the strike runs' window counts as the window, the least
  // its recovery can be, and recovery_unbounded() says so.
  function automatic real worst_recovery_ns(real vddm);
    int r;
    real t, worst;
    worst = 0;
    load_from_plusarg();
    r = recovery_row(vddm);
    if (r < 0) return -1;
    for (int n = 0; n < 4; n++)
      for (int s = 0; s < 2; s++) begin
        t = recovery_t[r][n][s];
        if (t < 0) t = strike_window_ns;
        if (t > worst) worst = t;
      end
    return worst;
  endfunction

  function automatic bit recovery_unbounded(real vddm);
    int r;
    bit open;   // Icarus 13 crashes on a return from inside the loops
    open = 0;
    load_from_plusarg();
    r = recovery_row(vddm);
    if (r >= 0)
      for (int n = 0; n < 4; n++)
        for (int s = 0; s < 2; s++)
          if (recovery_t[r][n][s] < 0) open = 1;
    return open;
  endfunction

  // rails
  task automatic check_rails();
    bit vddm_bad, vddl_bad, vref_bad;
    string why;
    load_from_plusarg();
    vddm_bad = !on_axis(0, VDDM);
    vddl_bad = !on_axis(1, VDDL);
    vref_bad = VREF < VDDM - VREF_BELOW_VDDM - VREF_TOLERANCE
            || VREF > VDDM - VREF_BELOW_VDDM + VREF_TOLERANCE;
    if ((vddm_bad || vddl_bad || vref_bad) && !rails_bad) begin
      why = "";
      if (vddm_bad) why = {why, $sformatf(" VDDM %.4f V outside %s;", VDDM, range_text(0))};
      if (vddl_bad) why = {why, $sformatf(" VDDL %.4f V outside %s;", VDDL, range_text(1))};
      if (vref_bad) why = {why, $sformatf(" VREF %.4f V outside %.4f V +- %.0f mV;", VREF,
                                          VDDM - VREF_BELOW_VDDM, VREF_TOLERANCE * 1e3)};
      $error("revlo_model (table %s, corner %s):%s Q is unknown until the rails return",
             file_name, corner, why);
      errors++;
      Q = 'x;
    end
    // The table says nothing of retention outside its VDDM range.
    if (vddm_bad) array = 'x;
    rails_bad = vddm_bad || vddl_bad || vref_bad;
  endtask

  // Wait out the time step, so that a bench that sets VDDM and VREF together is not
  // caught between the two.
  initial forever begin
    @(VDDM, VDDL, VREF);
    #0.001;
    check_rails();
  end

  // clock
  realtime rise_time = -1, fall_time = -1;

  always @(negedge CLK) fall_time = $realtime;

  always @(posedge CLK) begin
    rise_time = $realtime;
    check_rails();
    if (read) fork read_word(word_select); join_none
    if (write) fork write_word(word_select, write_data); join_none
  end

  // The word as the sense amplifiers see it: a bit still recovering from a strike is unknown.
  function automatic logic [7:0] sensed(logic [2:0] word);
    logic [7:0] bits = array[word];
    for (int b = 0; b < 8; b++) if ($realtime < struck_until[word][b]) bits[b] = 1'bx;
    return bits;
  endfunction

  // read access = t_sae + t_sense + t_shift
  task automatic read_word(logic [2:0] word);
    realtime rise = $realtime;
    real t_sae, t_access;
    bit sound;
    logic [7:0] data;
    if (rails_bad) return;
    t_sae    = at(T_SAE, VDDM, VDDL);
    t_access = access_ns(VDDM, VDDL);
    sound    = read_sound(VDDM, VDDL);
    #(t_sae);
    if (fall_time > rise) sound = 0;   // SAE after CLK fell
    data = sound ? sensed(word) : 8'hxx;
    #(t_access - t_sae);
    if (!rails_bad) Q = data;
  endtask

  // A write completes when the slower of write-0 and write-1 fits in the high phase.
  task automatic write_word(logic [2:0] word, logic [7:0] data);
    realtime rise = $realtime;
    if (rails_bad) begin
      array[word] = 'x;
      return;
    end
    #(write_ns(VDDM, VDDL));
    array[word] = (fall_time > rise) ? 8'hxx : data;
  endtask

  // Strike on one node of one cell during hold: the cell reads unknown until its Q is back
  // (the table's Q recovery for that node and stored bit), then holds its data again, as
  // the transistor strike runs found. The struck node itself may take far longer to return
  // to its logic side while Q holds. Returns the Q recovery time, or -1 when the strike
  // cannot be modelled.
  task automatic strike(input int word, input int column, input string node,
                        output real recovery_ns);
    int r, n;
    logic [7:0] held;
    logic stored;
    load_from_plusarg();
    recovery_ns = -1;
    r = recovery_row(VDDM);
    n = node_index(node);
    held = array[word];
    stored = held[column];
    if (r < 0) begin
      $error("revlo_model: no strike recovery at VDDM %.4f V in %s (supplies: %s)",
             VDDM, file_name, recovery_supply_list());
      errors++;
    end else if (n < 0) begin
      $error("revlo_model: no node '%s' to strike (qb1, qb2, a, b)", node);
      errors++;
    end else if (stored !== 1'b0 && stored !== 1'b1) begin
      $error("revlo_model: strike on word %0d bit %0d, which holds no known bit", word, column);
      errors++;
    end else begin
      recovery_ns = recovery_q[r][n][stored];
      struck_until[word][column] = $realtime + recovery_ns;
    end
  endtask

endmodule
