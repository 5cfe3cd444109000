// Real-number model of the quadrature modulator, stepped exactly between clock edges.
`timescale 1ns / 1fs

module qdsm_model (
  input  logic       clk,
  input  real        in_i,
  input  real        in_q,
  input  logic [6:0] code1,
  input  logic [6:0] code2,
  output logic       dout_i,
  output logic       dout_q,
  output real        zero1_hz,
  output real        zero2_hz
);

  localparam int BITS = 7;
  localparam int SUBSTEPS = 64;
  localparam int STATES = 8;                  // x and o of 1I, 1Q, 2I, 2Q
  localparam int ORDER = STATES + 7;          // with u, slope and DAC level of each path, and a one
  localparam int U_I = 8, U_Q = 9, SLOPE_I = 10, SLOPE_Q = 11, DAC_I = 12, DAC_Q = 13, ONE = 14;
  localparam int MOVING = STATES + 2;         // rows that change within a period
  localparam int PIECES = 5;                  // whole substep and up to four split pieces
  localparam int SEGMENTS = SUBSTEPS + 2;
  localparam int TAYLOR_TERMS = 18;
  localparam real PI = 3.14159265358979323846;

  // Loops are kept rolled, because unrolled matrix products make C++ that takes minutes to
  // compile. Only the substep product is unrolled, for speed.

  // PARAMETERS, index 0 is path I and 1 is path Q
  real fs_hz = 64e6;
  real vfs = 0.6;
  real r_in[2] = '{3.3e3, 3.3e3};
  real r_dac1[2] = '{3.3e3, 3.3e3};
  real r_c[2] = '{2.71e3, 2.71e3};
  real r_dac2[2] = '{4.76e3, 4.76e3};
  real c1[2] = '{16.6e-12, 16.6e-12};
  real c2[2] = '{16.6e-12, 16.6e-12};
  real a0_1[2] = '{316.0, 316.0};
  real gbw_1[2] = '{250e6, 250e6};
  real a0_2[2] = '{316.0, 316.0};
  real gbw_2[2] = '{250e6, 250e6};
  real g1_iq[BITS], g1_qi[BITS], g2_iq[BITS], g2_qi[BITS];
  real offset[2] = '{0.0, 0.0};
  real vos_1[2] = '{0.0, 0.0};                 // OTA input offsets, as vgin - vgip at zero output
  real vos_2[2] = '{0.0, 0.0};
  real delay[2] = '{1e-9, 1e-9};

  bit ready = 0;                              // parameters loaded

  // STATE
  real system[ORDER][ORDER];
  real exponential[PIECES][ORDER][ORDER];
  real piece_length[PIECES];
  int  pieces;
  int  segment_count;
  int  segment_piece[SEGMENTS];
  int  segment_edges[SEGMENTS];               // bit 0 switches DAC I, bit 1 DAC Q at the segment start
  real z[ORDER];
  real in_previous[2];
  bit  decided[2];
  bit  started = 0;
  logic [6:0] code1_used, code2_used;

  // REPLAY
  // A testbench replaying a transistor record sets forced, and gives each edge's decisions in
  // forced_bits before the edge; it may also overwrite z[0] to z[STATES-1] between edges.
  bit  forced = 0;
  bit  forced_bits[2];

  // PARAMETER FILE
  real loaded[string];

  function automatic bit is_space(byte c);
    return c == " " || c == "\t" || c == "\n" || c == "\r";
  endfunction

  function automatic bit is_digit(byte c);
    return c >= "0" && c <= "9";
  endfunction

  // Plain decimal or exponent notation only, so that nan, inf and trailing text are refused.
  function automatic bit is_number(string text);
    int i = 0;
    int digits = 0;
    if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
    while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
    end
    if (digits == 0) return 0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      digits = 0;
      if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
      while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
      if (digits == 0) return 0;
    end
    return i == text.len();
  endfunction

  function automatic real take(string name);
    real value;
    if (!loaded.exists(name)) $fatal(1, "qdsm_model: parameter %s is missing", name);
    value = loaded[name];
    loaded.delete(name);
    return value;
  endfunction

  task automatic load_parameters(string file);
    int fd;
    int line_number = 0;
    string line, name;
    string words[$];
    real value;

    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "qdsm_model: can't open parameter file %s", file);
    while ($fgets(line, fd) > 0) begin
      int start;
      start = -1;
      line_number++;
      words.delete();
      for (int i = 0; i <= line.len(); i++) begin
        if (i == line.len() || is_space(line[i])) begin
          if (start >= 0) words.push_back(line.substr(start, i - 1));
          start = -1;
        end else if (start < 0) start = i;
      end
      if (words.size() == 0 || words[0][0] == "#") continue;
      if (words.size() != 3 || words[1] != "=" || !is_number(words[2])
          || $sscanf(words[2], "%g", value) != 1)
        $fatal(1, "qdsm_model: %s line %0d is not 'name = value': %s", file, line_number, line);
      name = words[0];
      if (loaded.exists(name)) $fatal(1, "qdsm_model: %s line %0d repeats %s", file, line_number, name);
      loaded[name] = value;
    end
    $fclose(fd);

    fs_hz = take("fs_hz");
    vfs = take("vfs");
    for (int p = 0; p < 2; p++) begin
      string suffix = p == 0 ? "_i" : "_q";
      r_in[p] = take({"r_in", suffix});
      r_dac1[p] = take({"r_dac1", suffix});
      r_c[p] = take({"r_c", suffix});
      r_dac2[p] = take({"r_dac2", suffix});
      c1[p] = take({"c1", suffix});
      c2[p] = take({"c2", suffix});
      a0_1[p] = take({"a0_1", suffix});
      gbw_1[p] = take({"gbw_1", suffix});
      a0_2[p] = take({"a0_2", suffix});
      gbw_2[p] = take({"gbw_2", suffix});
      offset[p] = take({"offset", suffix});
      vos_1[p] = take({"vos_1", suffix});
      vos_2[p] = take({"vos_2", suffix});
      delay[p] = take({"delay", suffix});
    end
    for (int k = 0; k < BITS; k++) begin
      g1_iq[k] = take($sformatf("g1_iq_b%0d", k));
      g1_qi[k] = take($sformatf("g1_qi_b%0d", k));
      g2_iq[k] = take($sformatf("g2_iq_b%0d", k));
      g2_qi[k] = take($sformatf("g2_qi_b%0d", k));
    end
    if (loaded.first(name) != 0) $fatal(1, "qdsm_model: %s has unknown parameter %s", file, name);

    check_parameters();
  endtask

  task automatic check_parameters();
    if (!(fs_hz > 0)) $fatal(1, "qdsm_model: fs_hz must be positive");
    if (!(vfs > 0)) $fatal(1, "qdsm_model: vfs must be positive");
    for (int p = 0; p < 2; p++) begin
      if (!(r_in[p] > 0 && r_dac1[p] > 0 && r_c[p] > 0 && r_dac2[p] > 0))
        $fatal(1, "qdsm_model: resistors of path %0d must be positive", p);
      if (!(c1[p] > 0 && c2[p] > 0)) $fatal(1, "qdsm_model: capacitors of path %0d must be positive", p);
      if (!(a0_1[p] > 0 && gbw_1[p] > 0 && a0_2[p] > 0 && gbw_2[p] > 0))
        $fatal(1, "qdsm_model: OTA gain and bandwidth of path %0d must be positive", p);
      if (!(delay[p] >= 0 && delay[p] < 1.0 / fs_hz))
        $fatal(1, "qdsm_model: delay of path %0d must lie in [0, 1/fs_hz)", p);
    end
    for (int k = 0; k < BITS; k++)
      if (!(g1_iq[k] >= 0 && g1_qi[k] >= 0 && g2_iq[k] >= 0 && g2_qi[k] >= 0))
        $fatal(1, "qdsm_model: bank bit %0d has a negative conductance", k);
  endtask

  // CONTINUOUS-TIME SYSTEM
  function automatic real bank(real bit_conductance[BITS], logic [6:0] code);
    real sum = 0;
    for (int k = 0; k < BITS; k++) if (code[k]) sum += bit_conductance[k];
    return sum;
  endfunction

  // Integrator n has its virtual ground x in state 2n and its OTA output o in 2n+1.
  task automatic add_source(int n, int column, real gain, real conductance, real capacitance);
    system[2 * n][column] += gain * conductance / capacitance;
    system[2 * n][2 * n] -= conductance / capacitance;
  endtask

  // An input offset vos moves the OTA's balance to x = -vos.
  task automatic add_ota(int n, real a0, real gbw, real vos);
    real unity = 2 * PI * gbw;
    for (int row = 2 * n; row <= 2 * n + 1; row++) begin
      system[row][2 * n] -= unity;
      system[row][2 * n + 1] -= unity / a0;
      system[row][ONE] -= unity * vos;
    end
  endtask

  // The outputs are y = -o, so a source +y reads its o column with gain -1.
  task automatic build_system(logic [6:0] first_code, logic [6:0] second_code);
    /* verilator unroll_disable */
    for (int row = 0; row < ORDER; row++) begin
      /* verilator unroll_disable */
      for (int column = 0; column < ORDER; column++) system[row][column] = 0;
    end

    add_source(0, U_I, 1, 1 / r_in[0], c1[0]);
    add_source(0, DAC_I, 1, 1 / r_dac1[0], c1[0]);
    add_source(0, 3, 1, bank(g1_qi, first_code), c1[0]);
    add_source(1, U_Q, 1, 1 / r_in[1], c1[1]);
    add_source(1, DAC_Q, 1, 1 / r_dac1[1], c1[1]);
    add_source(1, 1, -1, bank(g1_iq, first_code), c1[1]);

    add_source(2, 1, -1, 1 / r_c[0], c2[0]);
    add_source(2, DAC_I, 1, 1 / r_dac2[0], c2[0]);
    add_source(2, 7, 1, bank(g2_qi, second_code), c2[0]);
    add_source(3, 3, -1, 1 / r_c[1], c2[1]);
    add_source(3, DAC_Q, 1, 1 / r_dac2[1], c2[1]);
    add_source(3, 5, -1, bank(g2_iq, second_code), c2[1]);

    add_ota(0, a0_1[0], gbw_1[0], vos_1[0]);
    add_ota(1, a0_1[1], gbw_1[1], vos_1[1]);
    add_ota(2, a0_2[0], gbw_2[0], vos_2[0]);
    add_ota(3, a0_2[1], gbw_2[1], vos_2[1]);

    system[U_I][SLOPE_I] = 1;
    system[U_Q][SLOPE_Q] = 1;

    zero1_hz = $sqrt(bank(g1_iq, first_code) * bank(g1_qi, first_code)) / (2 * PI * $sqrt(c1[0] * c1[1]));
    zero2_hz = $sqrt(bank(g2_iq, second_code) * bank(g2_qi, second_code)) / (2 * PI * $sqrt(c2[0] * c2[1]));
  endtask

  // MATRIX EXPONENTIAL
  function automatic real magnitude(real value);
    return value < 0 ? -value : value;
  endfunction

  // Scaling and squaring with a Taylor series, written into exponential[slot].
  task automatic expm(int slot, real length);
    real scaled[ORDER][ORDER];
    real term[ORDER][ORDER];
    real product[ORDER][ORDER];
    real sum[ORDER][ORDER];
    real norm = 0;
    int squarings = 0;

    /* verilator unroll_disable */
    for (int row = 0; row < ORDER; row++) begin
      real row_sum = 0;
      /* verilator unroll_disable */
      for (int column = 0; column < ORDER; column++) row_sum += magnitude(system[row][column]) * length;
      if (row_sum > norm) norm = row_sum;
    end
    while (norm > 0.5) begin
      norm /= 2;
      squarings++;
    end

    /* verilator unroll_disable */
    for (int row = 0; row < ORDER; row++) begin
      /* verilator unroll_disable */
      for (int column = 0; column < ORDER; column++) begin
        scaled[row][column] = system[row][column] * length / 2.0 ** squarings;
        term[row][column] = row == column ? 1.0 : 0.0;
        sum[row][column] = term[row][column];
      end
    end

    /* verilator unroll_disable */
    for (int order = 1; order <= TAYLOR_TERMS; order++) begin
      /* verilator unroll_disable */
      for (int row = 0; row < ORDER; row++) begin
        /* verilator unroll_disable */
        for (int column = 0; column < ORDER; column++) begin
          real total = 0;
          /* verilator unroll_disable */
          for (int k = 0; k < ORDER; k++) total += term[row][k] * scaled[k][column];
          product[row][column] = total / order;
        end
      end
      /* verilator unroll_disable */
      for (int row = 0; row < ORDER; row++) begin
        /* verilator unroll_disable */
        for (int column = 0; column < ORDER; column++) begin
          term[row][column] = product[row][column];
          sum[row][column] += product[row][column];
        end
      end
    end

    repeat (squarings) begin
      /* verilator unroll_disable */
      for (int row = 0; row < ORDER; row++) begin
        /* verilator unroll_disable */
        for (int column = 0; column < ORDER; column++) begin
          real total = 0;
          /* verilator unroll_disable */
          for (int k = 0; k < ORDER; k++) total += sum[row][k] * sum[k][column];
          product[row][column] = total;
        end
      end
      /* verilator unroll_disable */
      for (int row = 0; row < ORDER; row++) begin
        /* verilator unroll_disable */
        for (int column = 0; column < ORDER; column++) sum[row][column] = product[row][column];
      end
    end

    /* verilator unroll_disable */
    for (int row = 0; row < ORDER; row++) begin
      /* verilator unroll_disable */
      for (int column = 0; column < ORDER; column++) exponential[slot][row][column] = sum[row][column];
    end
  endtask

  // PERIOD PLAN
  // Each period is cut into the 64 substeps, and a substep that holds a DAC edge is split at it.
  function automatic int piece_for(real length);
    real step = 1.0 / (fs_hz * SUBSTEPS);
    for (int slot = 0; slot < pieces; slot++)
      if (magnitude(piece_length[slot] - length) <= 1e-9 * step) return slot;
    if (pieces == PIECES) $fatal(1, "qdsm_model: period plan needs more than %0d pieces", PIECES);
    piece_length[pieces] = length;
    pieces++;
    return pieces - 1;
  endfunction

  task automatic add_segment(real length, int edges);
    segment_piece[segment_count] = piece_for(length);
    segment_edges[segment_count] = edges;
    segment_count++;
  endtask

  task automatic plan_period();
    real step = 1.0 / (fs_hz * SUBSTEPS);
    int edge_substep[2];
    real edge_offset[2];
    int first, second;

    for (int p = 0; p < 2; p++) begin
      real position = delay[p] / step;
      edge_substep[p] = int'($floor(position + 1e-9));
      edge_offset[p] = position - edge_substep[p] <= 1e-9 ? 0.0 : (position - edge_substep[p]) * step;
    end
    first = edge_offset[1] < edge_offset[0] ? 1 : 0;
    second = 1 - first;

    pieces = 1;
    piece_length[0] = step;
    segment_count = 0;
    /* verilator unroll_disable */
    for (int j = 0; j < SUBSTEPS; j++) begin
      real start = 0;
      int edges = 0;
      for (int order = 0; order < 2; order++) begin
        int p = order == 0 ? first : second;
        if (edge_substep[p] == j) begin
          if (edge_offset[p] - start > 1e-9 * step) begin
            add_segment(edge_offset[p] - start, edges);
            start = edge_offset[p];
            edges = 0;
          end
          edges |= 1 << p;
        end
      end
      add_segment(step - start, edges);
    end
  endtask

  task automatic update_matrices();
    build_system(code1, code2);
    for (int slot = 0; slot < pieces; slot++) expm(slot, piece_length[slot]);
    code1_used = code1;
    code2_used = code2;
  endtask

  // STEPPING
  task automatic advance_period();
    real period = 1.0 / fs_hz;
    real next[MOVING];

    z[U_I] = in_previous[0];
    z[U_Q] = in_previous[1];
    z[SLOPE_I] = (in_i - in_previous[0]) / period;
    z[SLOPE_Q] = (in_q - in_previous[1]) / period;

    /* verilator unroll_disable */
    for (int s = 0; s < segment_count; s++) begin
      int slot = segment_piece[s];
      if (segment_edges[s][0]) z[DAC_I] = decided[0] ? -vfs : vfs;
      if (segment_edges[s][1]) z[DAC_Q] = decided[1] ? -vfs : vfs;
      for (int row = 0; row < MOVING; row++) begin
        real sum = 0;
        for (int column = 0; column < ORDER; column++) sum += exponential[slot][row][column] * z[column];
        next[row] = sum;
      end
      for (int row = 0; row < MOVING; row++) z[row] = next[row];
    end

    for (int row = 0; row < STATES; row++)
      if (!(z[row] - z[row] == 0.0))
        $fatal(1, "qdsm_model: state %0d is %g at %t", row, z[row], $realtime);
  endtask

  initial begin
    string file;
    if (!$value$plusargs("params=%s", file)) $fatal(1, "qdsm_model: +params=FILE is missing");
    load_parameters(file);
    /* verilator unroll_disable */
    for (int row = 0; row < ORDER; row++) z[row] = 0;
    z[DAC_I] = -vfs;
    z[DAC_Q] = -vfs;
    z[ONE] = 1;
    plan_period();
    update_matrices();
    ready = 1;
  end

  // The banks switch just after the edge that registers new codes, and this edge's own
  // period has been closed by then, so the matrices follow the codes at once.
  always @(code1 or code2)
    if (ready && (code1 !== code1_used || code2 !== code2_used)) update_matrices();

  // Each edge first closes the period that just ended, then decides the bits whose DAC
  // edges fall delay_P into the next period.
  always @(posedge clk) begin
    if (!ready) $fatal(1, "qdsm_model: clock edge before the parameters were loaded");
    if (started) advance_period();
    started = 1;
    in_previous[0] = in_i;
    in_previous[1] = in_q;
    if (code1 !== code1_used || code2 !== code2_used) update_matrices();  // codes set before the parameters
    if (forced) begin
      decided[0] = forced_bits[0];
      decided[1] = forced_bits[1];
    end else begin
      decided[0] = -z[5] + offset[0] >= 0;
      decided[1] = -z[7] + offset[1] >= 0;
    end
    dout_i <= decided[0];
    dout_q <= decided[1];
  end

endmodule
