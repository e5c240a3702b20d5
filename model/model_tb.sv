`timescale 1ns / 1ps

// Model bench: the macro port driven through the transistor read's schedule, edges logged as the deck logs them

module model_tb;

  localparam real PERIOD = 5.0;

  logic clk = 0;
  logic re = 0;
  logic we = 0;
  logic [3:0] a = 0;
  logic [15:0] d = 0;
  wire [15:0] q;
  real vdd, vwl, vref;

  semkeep dut (
    .CLK(clk), .RE(re), .WE(we), .A(a), .D(d), .Q(q),
    .VREF(vref), .VDD(vdd), .VWL(vwl), .VSS(0.0)
  );

  // every change of every Q bit
  localparam int CHANGES = 256;
  real change_at[16][CHANGES];
  logic change_to[16][CHANGES];
  int changes[16];
  logic [15:0] q_last = 'x;
  always @(q) begin
    for (int b = 0; b < 16; b++)
      if (q[b] !== q_last[b] && changes[b] < CHANGES) begin
        change_at[b][changes[b]] = $realtime;
        change_to[b][changes[b]] = q[b];
        changes[b]++;
      end
    q_last = q;
  end

  // the reads whose edges are logged
  real read_edge[64], read_rwl[64];
  logic [15:0] read_want[64];

  // schedule: one line a cycle, "edge_ns op row word" with op W, R or N
  real edge_at[64];
  string op_of[64];
  int row_of[64], word_of[64];
  int cycles = 0;

  initial begin
    string path, line, op;
    int file, row, word, reads, timed;
    real edge_ns;
    logic [15:0] memory[16];

    if (!$value$plusargs("vdd=%f", vdd)) $fatal(1, "model_tb: no +vdd=");
    if (!$value$plusargs("vwl=%f", vwl)) $fatal(1, "model_tb: no +vwl=");
    if (!$value$plusargs("schedule=%s", path)) $fatal(1, "model_tb: no +schedule=");
    vref = vdd - 0.25;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model_tb: cannot open %s", path);
    while ($fgets(line, file)) begin
      if ($sscanf(line, "%f %s %d %d", edge_ns, op, row, word) != 4) $fatal(1, "model_tb: garbled schedule line %s", line);
      edge_at[cycles] = edge_ns;
      op_of[cycles] = op;
      row_of[cycles] = row;
      word_of[cycles] = word;
      cycles++;
    end
    $fclose(file);

    // run the cycles; inputs move half a period ahead of each edge, as in the deck
    reads = 0;
    timed = 0;
    for (int c = 0; c < cycles; c++) begin
      #(edge_at[c] - PERIOD / 2 - $realtime);
      we = op_of[c] == "W";
      re = op_of[c] == "R";
      a = row_of[c];
      if (op_of[c] == "W") begin
        d = word_of[c];
        memory[row_of[c]] = word_of[c];
      end
      #(PERIOD / 2);
      clk = 1;
      #(PERIOD / 2);
      clk = 0;
      if (op_of[c] == "R") begin
        // the first read leaves Q from an unknown state, so its edges are not timed
        if (reads > 0) begin
          read_edge[timed] = edge_at[c];
          read_rwl[timed] = dut.rwl_fall_time;
          read_want[timed] = memory[row_of[c]];
          timed++;
        end
        reads++;
      end
    end
    #(PERIOD);
    for (int k = 0; k < timed; k++) log_read(k);
    $display("access_reads_done %0d", timed);
    $display("model_lost_bits = %0d", dut.lost_bits);
    $display("model_timing_errors = %0d", dut.timing_errors);
    $display("model_sae_margin_ns = %.4f", dut.sae_margin_ns);
    $finish;
  end

  // Q edge of every bit in one read: its last change within the cycle, if that lands on the wanted level
  task automatic log_read(int index);
    real edge_time, t_q;
    edge_time = read_edge[index];
    $display("access_read %0d %.6e %.6e", index, edge_time * 1e-9, read_rwl[index] * 1e-9);
    for (int b = 0; b < 16; b++) begin
      t_q = -1;
      for (int n = 0; n < changes[b]; n++)
        if (change_at[b][n] > edge_time && change_at[b][n] < edge_time + PERIOD)
          t_q = change_to[b][n] === read_want[index][b] ? change_at[b][n] : -1;
      if (t_q > 0) $display("access_bit %0d %0d %.6e", index, b, t_q * 1e-9);
      else $display("access_bit %0d %0d -1", index, b);
    end
  endtask

endmodule
