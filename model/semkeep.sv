`timescale 1ns / 1ps

// Semkeep macro, timed real-number model. Each storage node follows the hold curve of its
// written level, a read moves the bitline by the fall that a cell at that level gives C_RBL until
// SAE, and the latch's decision time depends on the signal it sees. A bit whose SAE pulse is
// shorter than the latch needs at its signal reads as X. Parameters are one corner's block runs.

module semkeep (
  input  wire         CLK,
  input  wire         RE,
  input  wire         WE,
  input  wire  [3:0]  A,
  input  wire  [15:0] D,
  output logic [15:0] Q,
  input  real         VREF,
  input  real         VDD,
  input  real         VWL,
  input  real         VSS
);

  localparam int ROWS = 16;
  localparam int BITS = 16;
  localparam int POINTS = 64;

  // The latch is trusted only with this much signal either side of VREF, the signal the
  // specification asks for at SAE; anything closer reads as X.
  localparam real WINDOW_V = 0.1;

  // Inputs must hold still from SETUP_NS before to HOLD_NS after the rising edge, the window that
  // the datasheet gives over the measured setup (0.07 ns) and hold (0.40 ns) of the input registers.
  // The model marks what a miss touches as X.
  localparam real SETUP_NS = 0.3;
  localparam real HOLD_NS = 0.45;

  // powered range
  localparam real VDD_MIN = 1.0;
  localparam real VWL_ABOVE_VDD = 1.0;

  // corner parameters
  real t_clk_rwl;     // CLK rising to RWL at VDD/2
  real t_rwl_sae;     // RWL at VDD/2 to SAE at VDD/2
  real t_sae_width;   // SAE rising to SAE falling while CLK stays high
  real t_cut;         // CLK falling to SAE falling, where CLK ends SAE
  logic clk_ends_sae;
  real c_rbl;         // fF, the load of the drop table
  real sn_one;        // storage node just after a write, V
  real sn_zero;

  // tables, x against y: the hold curves give the storage node (V) against the time since the
  // write (us), the decision table SAE to Q (ns) and the pulse table the shortest SAE that still
  // reads (ns), both against V(RBL) - V(VREF) (mV)
  localparam int HOLD_ONE = 0;
  localparam int HOLD_ZERO = 1;
  localparam int DECIDE = 2;
  localparam int SAE_MIN = 3;
  localparam int TABLES = 4;
  real table_x[TABLES][POINTS], table_y[TABLES][POINTS];
  int table_n[TABLES];

  // fall of a precharged RBL of c_rbl under one cell, from RWL at VDD/2: storage node (V) by
  // time (ns), in mV
  real drop_sn[POINTS], drop_delta[POINTS];
  real drop_mv[POINTS][POINTS];
  int drop_sn_n, drop_delta_n;

  // array state
  logic stored[ROWS][BITS];
  logic known[ROWS][BITS];
  real written_at[ROWS][BITS];

  // what a bench reads
  integer lost_bits = 0;
  integer timing_errors = 0;
  real rwl_fall_time = -1.0;
  real last_access_ns = 0.0;
  real last_signal_mv = 0.0;
  real sae_margin_ns = 1.0e9;

  real last_edge = -1.0e9;
  real last_input_change = -1.0e9;

  // CLK falling after each of the last four rising edges, for reads still running
  int edges = 0;
  real fall_after[4];

  initial Q = 'x;

  // parameter file
  function automatic void load(string path);
    int file, count, words;
    string line, key, word;
    real a, b, c;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "semkeep: cannot open parameter file %s", path);
    for (int k = 0; k < TABLES; k++) table_n[k] = 0;
    drop_sn_n = 0;
    drop_delta_n = 0;
    t_clk_rwl = -1;
    t_rwl_sae = -1;
    t_sae_width = -1;
    t_cut = -1;
    clk_ends_sae = 1'bx;
    c_rbl = -1;
    sn_one = -9;
    sn_zero = -9;
    while ($fgets(line, file)) begin
      key = "";
      count = $sscanf(line, "%s %f %f %f", key, a, b, c);
      if (count < 1 || key.len() == 0 || key[0] == "#") continue;
      if (key == "corner" || key == "vdd") continue;
      else if (key == "t_clk_rwl_ns") t_clk_rwl = a;
      else if (key == "t_rwl_sae_ns") t_rwl_sae = a;
      else if (key == "t_sae_width_ns") t_sae_width = a;
      else if (key == "t_cut_ns") begin
        // "none" where CLK falling leaves SAE to its own width
        words = $sscanf(line, "%s %s", key, word);
        clk_ends_sae = !(words == 2 && word == "none");
        if (clk_ends_sae && count > 1) t_cut = a;
      end
      else if (key == "c_rbl_ff") c_rbl = a;
      else if (key == "sn_one_v") sn_one = a;
      else if (key == "sn_zero_v") sn_zero = a;
      else if (key == "hold_one") add_point(HOLD_ONE, a, b);
      else if (key == "hold_zero") add_point(HOLD_ZERO, a, b);
      else if (key == "decide") add_point(DECIDE, a, b);
      else if (key == "sae_min") add_point(SAE_MIN, a, b);
      else if (key == "drop") add_drop(a, b, c);
      else $fatal(1, "semkeep: unknown parameter %s in %s", key, path);
    end
    $fclose(file);
    if (t_clk_rwl <= 0 || t_rwl_sae <= 0 || t_sae_width <= 0 || $isunknown(clk_ends_sae) || (clk_ends_sae && t_cut <= 0) ||
        c_rbl <= 0 || sn_one < -1 || sn_zero < -1 || table_n[HOLD_ONE] < 2 || table_n[HOLD_ZERO] < 2 ||
        table_n[DECIDE] < 2 || table_n[SAE_MIN] < 2 || drop_sn_n < 2 || drop_delta_n < 2)
      $fatal(1, "semkeep: parameter file %s is incomplete", path);
  endfunction

  // points come in rising x
  function automatic void add_point(int which, real x, real y);
    int n;
    n = table_n[which];
    if (n > 0 && x <= table_x[which][n - 1]) $fatal(1, "semkeep: table %0d out of order", which);
    table_x[which][n] = x;
    table_y[which][n] = y;
    table_n[which] = n + 1;
  endfunction

  // drop lines come sorted by storage node, then by time
  function automatic void add_drop(real sn, real delta, real mv);
    int i, j;
    if (drop_sn_n == 0 || sn != drop_sn[drop_sn_n - 1]) begin
      drop_sn[drop_sn_n] = sn;
      drop_sn_n++;
    end
    i = drop_sn_n - 1;
    for (j = 0; j < drop_delta_n; j++)
      if (drop_delta[j] == delta) break;
    if (j == drop_delta_n) begin
      if (i != 0) $fatal(1, "semkeep: drop grid differs between storage levels");
      drop_delta[j] = delta;
      drop_delta_n++;
    end
    drop_mv[i][j] = mv;
  endfunction

  initial begin
    string path;
    if (!$value$plusargs("semkeep_params=%s", path))
      $fatal(1, "semkeep: no +semkeep_params=FILE");
    load(path);
  end

  // piecewise-linear lookups, straight on past either end
  function automatic real segment(real x, real x0, real x1, real y0, real y1);
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0);
  endfunction

  function automatic real lookup(int which, real x);
    int k;
    for (k = 0; k < table_n[which] - 2; k++)
      if (x < table_x[which][k + 1]) break;
    return segment(x, table_x[which][k], table_x[which][k + 1], table_y[which][k], table_y[which][k + 1]);
  endfunction

  function automatic real storage_node(logic level, real age_us);
    real v;
    v = lookup(level ? HOLD_ONE : HOLD_ZERO, age_us);
    if (v > VDD) v = VDD;
    if (v < VSS - 0.5) v = VSS - 0.5;
    return v;
  endfunction

  function automatic real bitline_drop(real sn, real delta);
    int i, j;
    real low, high;
    for (i = 0; i < drop_sn_n - 2; i++)
      if (sn < drop_sn[i + 1]) break;
    for (j = 0; j < drop_delta_n - 2; j++)
      if (delta < drop_delta[j + 1]) break;
    low = segment(delta, drop_delta[j], drop_delta[j + 1], drop_mv[i][j], drop_mv[i][j + 1]);
    high = segment(delta, drop_delta[j], drop_delta[j + 1], drop_mv[i + 1][j], drop_mv[i + 1][j + 1]);
    return segment(sn, drop_sn[i], drop_sn[i + 1], low, high);
  endfunction

  // held at the ends of the table, where the latch is as fast as it gets
  function automatic real held(int which, real signal_mv);
    real low, high;
    low = table_x[which][0];
    high = table_x[which][table_n[which] - 1];
    if (signal_mv < low) signal_mv = low;
    if (signal_mv > high) signal_mv = high;
    return lookup(which, signal_mv);
  endfunction

  function automatic logic powered();
    return VDD >= VDD_MIN && VWL >= VDD + VWL_ABOVE_VDD;
  endfunction

  // input timing
  always @(RE, WE, A, D) begin
    if ($realtime - last_edge < HOLD_NS) timing_errors++;
    last_input_change = $realtime;
  end

  always @(negedge CLK) fall_after[edges % 4] = $realtime;

  // one access a rising edge; WE wins over RE
  always @(posedge CLK) begin
    logic setup_ok;
    setup_ok = $realtime - last_input_change >= SETUP_NS;
    if (!setup_ok) timing_errors++;
    last_edge = $realtime;
    edges++;
    fall_after[edges % 4] = 1.0e9;
    if (WE === 1'b1 || (WE !== 1'b0 && RE !== 1'b0))
      write_row(A, D, setup_ok && WE === 1'b1 && !$isunknown(A));
    else if (RE === 1'b1)
      fork
        read_row(A, $realtime, edges % 4, setup_ok && !$isunknown(A));
      join_none
  end

  task automatic write_row(logic [3:0] row, logic [15:0] word, logic clean);
    int errors_at_edge;
    errors_at_edge = timing_errors;

    // a hold miss on the inputs lands in the same write
    #(HOLD_NS);
    if (timing_errors != errors_at_edge) clean = 0;
    if ($isunknown(row)) begin
      for (int r = 0; r < ROWS; r++)
        for (int b = 0; b < BITS; b++) known[r][b] = 0;
      return;
    end
    for (int b = 0; b < BITS; b++) begin
      stored[row][b] = word[b];
      known[row][b] = clean && powered() && !$isunknown(word[b]);
      written_at[row][b] = $realtime;
    end
  endtask

  task automatic read_row(logic [3:0] row, real clock_edge, int cycle, logic clean);
    real sae, sn, signal, size, worst, weakest, sae_end, wait_ns, longest;
    real decide_ns[BITS], pulse_ns[BITS];
    logic value[BITS], waiting[BITS];
    int errors_at_edge, next;
    errors_at_edge = timing_errors;

    rwl_fall_time = clock_edge + t_clk_rwl;
    sae = rwl_fall_time + t_rwl_sae;
    #(HOLD_NS);
    if (timing_errors != errors_at_edge) clean = 0;
    #(sae - $realtime);

    // signal and latch times of every bit that can read
    worst = 0;
    weakest = 1.0e9;
    for (int b = 0; b < BITS; b++) begin
      waiting[b] = 0;
      if (!clean || !powered() || !known[row][b]) begin
        lost_bits++;
        Q[b] <= 1'bx;
        continue;
      end
      sn = storage_node(stored[row][b], ($realtime - written_at[row][b]) / 1000.0);
      signal = VDD - bitline_drop(sn, t_rwl_sae) / 1000.0 - VREF;
      if (signal <= -WINDOW_V) value[b] = 1'b1;
      else if (signal >= WINDOW_V) value[b] = 1'b0;
      else begin
        lost_bits++;
        Q[b] <= 1'bx;
        continue;
      end
      decide_ns[b] = held(DECIDE, signal * 1000.0);
      pulse_ns[b] = held(SAE_MIN, signal * 1000.0);
      waiting[b] = 1;
      size = signal < 0 ? -signal : signal;
      if (size < weakest) weakest = size;

      // Q can move before the pulse is known to be long enough; a short one turns it to X after
      if (decide_ns[b] < pulse_ns[b]) Q[b] <= #(decide_ns[b]) value[b];
    end

    // Each bit is judged once SAE has lasted the pulse it needs. SAE ends at its own width or,
    // where CLK ends it, t_cut after CLK falls; CLK falls before the judgement if it matters.
    longest = 0;
    forever begin
      next = -1;
      for (int b = 0; b < BITS; b++)
        if (waiting[b] && (next < 0 || pulse_ns[b] < pulse_ns[next])) next = b;
      if (next < 0) break;
      waiting[next] = 0;
      wait_ns = sae + pulse_ns[next] - $realtime;
      if (wait_ns > 0) #(wait_ns);
      sae_end = sae + t_sae_width;
      if (clk_ends_sae && fall_after[cycle] < sae_end - t_cut) sae_end = fall_after[cycle] + t_cut;
      if (pulse_ns[next] > longest) longest = pulse_ns[next];
      if (sae_end - sae < pulse_ns[next]) begin
        lost_bits++;
        Q[next] <= 1'bx;
      end else begin
        if (decide_ns[next] >= pulse_ns[next]) Q[next] <= #(decide_ns[next] - pulse_ns[next]) value[next];
        if (t_rwl_sae + decide_ns[next] > worst) worst = t_rwl_sae + decide_ns[next];
      end
    end
    last_access_ns = worst;
    last_signal_mv = weakest * 1000.0;

    // The margin needs SAE's end, which a later CLK fall may still set.
    if (longest > 0) begin
      wait_ns = sae + t_sae_width - t_cut - $realtime;
      if (clk_ends_sae && fall_after[cycle] > 1.0e8 && wait_ns > 0)
        fork
          #(wait_ns);
          @(negedge CLK);
        join_any
      sae_end = sae + t_sae_width;
      if (clk_ends_sae && fall_after[cycle] > 1.0e8 && $realtime < sae_end - t_cut) sae_end = $realtime + t_cut;
      else if (clk_ends_sae && fall_after[cycle] < sae_end - t_cut) sae_end = fall_after[cycle] + t_cut;
      if (sae_end - sae - longest < sae_margin_ns) sae_margin_ns = sae_end - sae - longest;
    end
  endtask

endmodule
