// Parameter table of the model at one corner, read from +revlo_params=FILE
`timescale 1ns/1ps

package revlo_params;

  // columns, in the order of the value arrays
  typedef enum int {
    VDDM, VDDL, T_RWL, T_SAE, T_SENSE, T_SHIFT, T_WRITE0, T_WRITE1, MARGIN0, MARGIN1, LEAK
  } column_t;
  localparam int COLUMNS = 11;

  localparam int MAX_SUPPLIES = 32;  // values per axis, and recovery supplies
  localparam int MAX_POINTS   = 1024;
  localparam real SAME_V      = 1e-6;

  function automatic string column_name(int c);
    case (c)
      VDDM:     return "vddm";
      VDDL:     return "vddl";
      T_RWL:    return "t_rwl_ns";
      T_SAE:    return "t_sae_ns";
      T_SENSE:  return "t_sense_ns";
      T_SHIFT:  return "t_shift_ns";
      T_WRITE0: return "t_write0_ns";
      T_WRITE1: return "t_write1_ns";
      MARGIN0:  return "margin0_mv";
      MARGIN1:  return "margin1_mv";
      LEAK:     return "leak_na";
      default:  return "";
    endcase
  endfunction

  function automatic string node_name(int n);
    case (n)
      0: return "qb1";
      1: return "qb2";
      2: return "a";
      default: return "b";
    endcase
  endfunction

  function automatic int node_index(string node);
    for (int n = 0; n < 4; n++) if (node == node_name(n)) return n;
    return -1;
  endfunction

  // table
  string file_name = "";
  string corner = "";
  bit    loaded = 0;

  // axis 0 holds the VDDM values, axis 1 the VDDL values, ascending
  int  axis_size [2];
  real axis [2][MAX_SUPPLIES];
  real grid [COLUMNS][MAX_SUPPLIES][MAX_SUPPLIES];

  int  recovery_supplies = 0;
  real recovery_v [MAX_SUPPLIES];
  real recovery_t [MAX_SUPPLIES][4][2];   // struck node, -1 when not back within the window
  real recovery_q [MAX_SUPPLIES][4][2];   // Q
  real strike_window_ns = 0;
  int  unbounded_line = 0;
  bit  recovery_set [MAX_SUPPLIES][4][2];

  // parsing state
  int    line_number;
  localparam int MAX_FIELDS = 16;
  string fields [MAX_FIELDS];
  int    field_count;
  int    column_of_field [COLUMNS];
  int    points = 0;
  real   point_value [MAX_POINTS][COLUMNS];
  int    point_line [MAX_POINTS];

  function automatic void fail(string message);
    if (line_number > 0) $fatal(1, "%s:%0d: %s", file_name, line_number, message);
    else $fatal(1, "%s: %s", file_name, message);
  endfunction

  // Icarus takes "\r" as a plain r: compare codes.
  function automatic bit is_space(byte c);
    return c == 8'd32 || c == 8'd9 || c == 8'd10 || c == 8'd13;
  endfunction

  // Fields past MAX_FIELDS are counted, not kept: the count alone fails such a line.
  function automatic void keep_field(string word);
    if (field_count < MAX_FIELDS) fields[field_count] = word;
    field_count++;
  endfunction

  function automatic void split(string text);
    string word;
    field_count = 0;
    word = "";
    for (int i = 0; i < text.len(); i++) begin
      if (is_space(text[i])) begin
        if (word.len() > 0) keep_field(word);
        word = "";
      end else begin
        word = {word, text.substr(i, i)};
      end
    end
    if (word.len() > 0) keep_field(word);
  endfunction

  function automatic bit is_digit(byte c);
    return c >= "0" && c <= "9";
  endfunction

  // A decimal number, optional sign and exponent, as printf writes it. atoreal alone
  // would take "1.2x" as 1.2.
  function automatic bit is_number(string s);
    int i = 0, digits = 0;
    if (i < s.len() && (s[i] == "+" || s[i] == "-")) i++;
    while (i < s.len() && is_digit(s[i])) begin i++; digits++; end
    if (i < s.len() && s[i] == ".") begin
      i++;
      while (i < s.len() && is_digit(s[i])) begin i++; digits++; end
    end
    if (digits == 0) return 0;
    if (i < s.len() && (s[i] == "e" || s[i] == "E")) begin
      i++;
      digits = 0;
      if (i < s.len() && (s[i] == "+" || s[i] == "-")) i++;
      while (i < s.len() && is_digit(s[i])) begin i++; digits++; end
      if (digits == 0) return 0;
    end
    return i == s.len();
  endfunction

  function automatic real number(int field);
    string text = fields[field];
    if (!is_number(text)) fail($sformatf("not a number: '%s'", text));
    return text.atoreal();
  endfunction

  function automatic void expect_fields(int count);
    if (field_count != count)
      fail($sformatf("'%s' takes %0d fields, line has %0d", fields[0], count, field_count));
  endfunction

  // Inserts v into a sorted axis unless it is there already.
  function automatic void add_to_axis(int a, real v);
    int i;
    for (i = 0; i < axis_size[a]; i++) if (axis[a][i] == v) return;
    if (axis_size[a] == MAX_SUPPLIES) fail($sformatf("more than %0d supply values", MAX_SUPPLIES));
    i = axis_size[a];
    while (i > 0 && axis[a][i-1] > v) begin axis[a][i] = axis[a][i-1]; i--; end
    axis[a][i] = v;
    axis_size[a]++;
  endfunction

  function automatic int axis_index(int a, real v);
    for (int i = 0; i < axis_size[a]; i++) if (axis[a][i] == v) return i;
    return -1;
  endfunction

  // line kinds
  function automatic void read_corner();
    expect_fields(2);
    if (corner != "") fail("second corner line");
    corner = fields[1];
  endfunction

  function automatic void read_columns();
    bit seen [COLUMNS];
    expect_fields(COLUMNS + 1);
    if (column_of_field[0] >= 0) fail("second columns line");
    for (int f = 1; f <= COLUMNS; f++) begin
      int c = -1;
      for (int k = 0; k < COLUMNS; k++) if (fields[f] == column_name(k)) c = k;
      if (c < 0) fail($sformatf("unknown column '%s'", fields[f]));
      if (seen[c]) fail($sformatf("column '%s' given twice", fields[f]));
      seen[c] = 1;
      column_of_field[f-1] = c;
    end
  endfunction

  function automatic void read_point();
    if (column_of_field[0] < 0) fail("point before the columns line");
    expect_fields(COLUMNS + 1);
    if (points == MAX_POINTS) fail($sformatf("more than %0d points", MAX_POINTS));
    for (int f = 1; f <= COLUMNS; f++) begin
      int c = column_of_field[f-1];
      real v = number(f);
      if (c != MARGIN0 && c != MARGIN1 && v < 0)
        fail($sformatf("%s is negative: %s", column_name(c), fields[f]));
      if ((c == VDDM || c == VDDL) && v == 0)
        fail($sformatf("%s is zero", column_name(c)));
      point_value[points][c] = v;
    end
    point_line[points] = line_number;
    points++;
  endfunction

  // recovery VDDM NODE BIT T_NODE T_Q: the struck node back on its logic side (or none
  // within the strike runs' window) and Q back within 10% of its rail, both in ns
  function automatic void read_recovery();
    real v, t, tq;
    int node, state, r;
    string node_time;
    expect_fields(6);
    v = number(1);
    node = node_index(fields[2]);
    if (node < 0) fail($sformatf("unknown node '%s' (qb1, qb2, a or b)", fields[2]));
    if (fields[3] == "0") state = 0;
    else if (fields[3] == "1") state = 1;
    else fail($sformatf("stored bit must be 0 or 1, got '%s'", fields[3]));
    node_time = fields[4];
    if (node_time == "none") t = -1;
    else begin
      t = number(4);
      if (t < 0) fail($sformatf("recovery time is negative: %s", fields[4]));
    end
    tq = number(5);
    if (v <= 0) fail($sformatf("recovery supply is not positive: %s", fields[1]));
    if (tq < 0) fail($sformatf("Q recovery time is negative: %s", fields[5]));
    if (t < 0) unbounded_line = line_number;
    r = -1;
    for (int i = 0; i < recovery_supplies; i++) if (recovery_v[i] == v) r = i;
    if (r < 0) begin
      if (recovery_supplies == MAX_SUPPLIES) fail("too many recovery supplies");
      r = recovery_supplies++;
      recovery_v[r] = v;
    end
    if (recovery_set[r][node][state])
      fail($sformatf("recovery of %s holding %0d at %s V given twice", fields[2], state, fields[1]));
    recovery_set[r][node][state] = 1;
    recovery_t[r][node][state] = t;
    recovery_q[r][node][state] = tq;
  endfunction

  function automatic void read_window();
    expect_fields(2);
    if (strike_window_ns > 0) fail("second strike_window_ns line");
    strike_window_ns = number(1);
    if (strike_window_ns <= 0) fail($sformatf("strike window is not positive: %s", fields[1]));
  endfunction

  // The points must fill the rectangle of every VDDM value with every VDDL value.
  function automatic void build_grid();
    bit filled [MAX_SUPPLIES][MAX_SUPPLIES];
    for (int p = 0; p < points; p++) begin
      line_number = point_line[p];
      add_to_axis(0, point_value[p][VDDM]);
      add_to_axis(1, point_value[p][VDDL]);
    end
    for (int p = 0; p < points; p++) begin
      int i = axis_index(0, point_value[p][VDDM]);
      int j = axis_index(1, point_value[p][VDDL]);
      line_number = point_line[p];
      if (filled[i][j])
        fail($sformatf("point at vddm %g vddl %g given twice", axis[0][i], axis[1][j]));
      filled[i][j] = 1;
      for (int c = 0; c < COLUMNS; c++) grid[c][i][j] = point_value[p][c];
    end
    line_number = 0;
    for (int i = 0; i < axis_size[0]; i++)
      for (int j = 0; j < axis_size[1]; j++)
        if (!filled[i][j])
          fail($sformatf("no point at vddm %g vddl %g: the points are not a full rectangle",
                         axis[0][i], axis[1][j]));
  endfunction

  function automatic void load(string path);
    int fd;
    string text, keyword;
    file_name = path;
    line_number = 0;
    for (int c = 0; c < COLUMNS; c++) column_of_field[c] = -1;
    fd = $fopen(path, "r");
    if (fd == 0) fail("cannot open the parameter table");
    while ($fgets(text, fd)) begin
      line_number++;
      split(text);
      if (field_count == 0) continue;
      keyword = fields[0];
      if (keyword[0] == "#") continue;
      if (keyword == "corner") read_corner();
      else if (keyword == "columns") read_columns();
      else if (keyword == "point") read_point();
      else if (keyword == "recovery") read_recovery();
      else if (keyword == "strike_window_ns") read_window();
      else fail($sformatf("unknown keyword '%s'", keyword));
    end
    $fclose(fd);
    line_number = 0;
    if (corner == "") fail("no corner line");
    if (points == 0) fail("no point lines");
    build_grid();
    if (unbounded_line > 0 && strike_window_ns <= 0) begin
      line_number = unbounded_line;
      fail("a recovery of none needs the strike_window_ns line");
    end
    for (int r = 0; r < recovery_supplies; r++)
      for (int n = 0; n < 4; n++)
        for (int s = 0; s < 2; s++)
          if (!recovery_set[r][n][s])
            fail($sformatf("no recovery of %s holding %0d at %g V", node_name(n), s, recovery_v[r]));
    loaded = 1;
  endfunction

  function automatic void load_from_plusarg();
    string path;
    if (loaded) return;
    if (!$value$plusargs("revlo_params=%s", path))
      $fatal(1, "revlo_params: no parameter table (+revlo_params=FILE)");
    load(path);
  endfunction

  // lookup
  function automatic bit on_axis(int a, real v);
    return v >= axis[a][0] - SAME_V && v <= axis[a][axis_size[a]-1] + SAME_V;
  endfunction

  function automatic bit in_range(real vddm, real vddl);
    return on_axis(0, vddm) && on_axis(1, vddl);
  endfunction

  // Cell of an axis that holds v, and v's fraction of the way across it.
  function automatic int cell_of(int a, real v);
    int i = 0;
    while (i < axis_size[a] - 2 && v > axis[a][i+1]) i++;
    return i;
  endfunction

  function automatic real fraction(int a, int i, real v);
    real w;
    if (axis_size[a] == 1) return 0;
    w = (v - axis[a][i]) / (axis[a][i+1] - axis[a][i]);
    return (w < 0) ? 0 : (w > 1) ? 1 : w;
  endfunction

  // Bilinear in VDDM and VDDL. The caller checks in_range first: outside the rectangle
  // this would return the edge value, which the model never uses.
  function automatic real at(column_t c, real vddm, real vddl);
    int  i = cell_of(0, vddm), j = cell_of(1, vddl);
    real u = fraction(0, i, vddm), w = fraction(1, j, vddl);
    int  i1 = (axis_size[0] > 1) ? i + 1 : i;
    int  j1 = (axis_size[1] > 1) ? j + 1 : j;
    return (1-u) * (1-w) * grid[c][i][j]  + u * (1-w) * grid[c][i1][j]
         + (1-u) * w     * grid[c][i][j1] + u * w     * grid[c][i1][j1];
  endfunction

  function automatic int recovery_row(real vddm);
    for (int r = 0; r < recovery_supplies; r++)
      if (vddm > recovery_v[r] - SAME_V && vddm < recovery_v[r] + SAME_V) return r;
    return -1;
  endfunction

  function automatic string range_text(int a);
    return $sformatf("%.3f to %.3f V", axis[a][0], axis[a][axis_size[a]-1]);
  endfunction

  function automatic string recovery_supply_list();
    string s = "";
    for (int r = 0; r < recovery_supplies; r++) begin
      if (r > 0) s = {s, ", "};
      s = {s, $sformatf("%.3f", recovery_v[r])};
    end
    if (s == "") s = "none";
    return s;
  endfunction

endpackage
