// Self-checking testbench of semkeep_refresh around the Semkeep model
`timescale 1ns/1ps

module refresh_tb;

  localparam int unsigned INTERVAL = 80;
  localparam int ROWS = 16;
  localparam int PATIENCE = 32;

  // A row must be written back again within 16 intervals and the 34 cycles a busy port can
  // hold off its refresh, and a request waits at most for one burst.
  localparam int ROW_BOUND = ROWS * INTERVAL + 34;
  localparam real RETENTION_NS = 20000.0;
  localparam real STOP_NS = 16000.0;
  localparam int WAIT_LIMIT = 40;

  // run settings
  real period_ns = 5.0;
  real record_ms = 0.0;
  real vdd = 1.2;
  real vwl = 2.5;
  real vref = 0.95;
  real vss = 0.0;
  integer seed = 1;

  // clock and reset
  logic clk = 1'b0;
  logic clock_on = 1'b1;
  logic rst_n = 1'b0;

  // processor port
  logic req = 1'b0;
  logic we = 1'b0;
  logic [3:0] addr = '0;
  logic [15:0] wdata = '0;
  logic refresh_all = 1'b0;
  wire ready, rvalid, refresh_busy;
  wire [15:0] rdata;

  // macro port
  wire mem_re, mem_we;
  wire [3:0] mem_a;
  wire [15:0] mem_d, mem_q;
  logic macro_re, macro_we;
  logic [3:0] macro_a;
  logic [15:0] macro_d;

  semkeep_refresh #(.INTERVAL(INTERVAL)) dut (
    .clk, .rst_n, .req, .we, .addr, .wdata, .ready, .rdata, .rvalid, .refresh_all, .refresh_busy,
    .mem_re, .mem_we, .mem_a, .mem_d, .mem_q
  );

  semkeep macro (
    .CLK(clk), .RE(macro_re), .WE(macro_we), .A(macro_a), .D(macro_d), .Q(mem_q),
    .VREF(vref), .VDD(vdd), .VWL(vwl), .VSS(vss)
  );

  // Flop clock to Q. The controller's outputs change in zero time at the edge, so each one
  // reaches the macro through a 0.5 ns transport delay, or the model would see a hold error.
  always @(mem_re) macro_re <= #0.5 mem_re;
  always @(mem_we) macro_we <= #0.5 mem_we;
  always @(mem_a) macro_a <= #0.5 mem_a;
  always @(mem_d) macro_d <= #0.5 mem_d;

  // clock, held low while stopped
  initial begin
    void'($value$plusargs("period_ns=%f", period_ns));
    forever begin
      #(period_ns / 2.0);
      if (clock_on) clk = 1'b1;
      #(period_ns / 2.0);
      clk = 1'b0;
    end
  end

  // failures
  integer failures = 0;
  integer cycle = 0;

  task fail(input string what);
    failures++;
    $display("FAIL %s (cycle %0d, %0.1f ns)", what, cycle, $realtime);
  endtask

  // reference memory and scoreboard
  logic [15:0] reference [ROWS];
  integer read_due [64];
  logic [15:0] read_data [64];
  logic [3:0] read_row [64];
  integer read_head = 0, read_tail = 0;

  integer last_cycle [ROWS];
  real last_time [ROWS];
  bit overdue [ROWS];
  bit stale [ROWS];
  integer refreshes = 0;
  integer age_max = 0;
  logic [3:0] next_row = '0;

  // state of the previous edge
  bit prev_accept = 0, prev_we = 0, prev_rst = 1, prev_req = 0, prev_busy = 0;
  logic [3:0] prev_addr = '0;
  logic [15:0] prev_wdata = '0;
  logic [15:0] prev_rdata = '0;
  bit refresh_pending = 0;
  logic [3:0] refresh_row_read = '0;
  bit last_was_processor_write = 0, last_was_write_back = 0;
  logic [3:0] last_row = '0;
  integer position = 0;
  bit due = 0;
  integer due_wait = 0;
  integer burst_start = 0;
  integer waited = 0, wait_max = 0;
  bit wait_reported = 0;
  bit reset_seen = 0;
  bit x_reported [8];

  // coverage of the cases the traffic must reach
  integer write_then_refresh = 0;
  integer write_back_then_read = 0;
  integer write_back_then_write = 0;
  integer idle_refreshes = 0;
  integer forced_refreshes = 0;
  integer burst_waits = 0;
  integer reset_in_burst = 0;
  integer clock_stops = 0;

  task check_known(input int index, input string name, input logic [15:0] value);
    if (!x_reported[index] && $isunknown(value)) begin
      x_reported[index] = 1;
      fail($sformatf("%s is unknown after reset (%b)", name, value));
    end
  endtask

  task check_ages();
    for (int r = 0; r < ROWS; r++) begin
      if (!overdue[r] && cycle - last_cycle[r] > ROW_BOUND) begin
        overdue[r] = 1;
        fail($sformatf("row %0d not refreshed within %0d cycles", r, ROW_BOUND));
      end
      if (!stale[r] && $realtime - last_time[r] > RETENTION_NS) begin
        stale[r] = 1;
        fail($sformatf("row %0d not refreshed within %0.0f ns", r, RETENTION_NS));
      end
    end
  endtask

  // Every check samples at the rising edge, where the controller's outputs still hold the
  // values the macro and the processor see at that edge.
  always @(posedge clk) begin : monitor
    bit accept;
    bit is_refresh_read;
    bit prev_write_back;
    cycle++;
    prev_write_back = refresh_pending;

    // reset test
    if (reset_seen && $isunknown({ready, rdata, rvalid, refresh_busy, mem_re, mem_we, mem_a, mem_d})) begin
      check_known(0, "ready", ready);
      check_known(1, "rdata", rdata);
      check_known(2, "rvalid", rvalid);
      check_known(3, "refresh_busy", refresh_busy);
      check_known(4, "mem_re", mem_re);
      check_known(5, "mem_we", mem_we);
      check_known(6, "mem_a", mem_a);
      check_known(7, "mem_d", mem_d);
    end
    if (!rst_n) reset_seen = 1;
    if (!prev_rst && !rst_n) begin
      if (ready !== 1'b1 || rvalid !== 1'b0 || rdata !== 16'h0 || refresh_busy !== 1'b0
          || mem_re !== 1'b0 || mem_we !== 1'b0)
        fail($sformatf("outputs not at reset values (ready %b rvalid %b rdata %h busy %b re %b we %b)",
                       ready, rvalid, rdata, refresh_busy, mem_re, mem_we));
    end

    // Every row of a burst must be written back before refresh_busy falls, since the clock
    // may stop then and this edge would not come.
    if (prev_rst && prev_busy && refresh_busy === 1'b0) begin
      for (int r = 0; r < ROWS; r++)
        if (last_cycle[r] <= burst_start)
          fail($sformatf("burst left row %0d out", r));
    end
    if (rst_n && refresh_all && !refresh_busy) burst_start = cycle;

    // macro command decided at the previous edge
    is_refresh_read = 0;
    if (prev_accept) begin
      if (prev_we) begin
        if (mem_we !== 1'b1 || mem_re !== 1'b0 || mem_a !== prev_addr || mem_d !== prev_wdata)
          fail($sformatf("write of row %0d issued as re %b we %b a %0d d %h",
                         prev_addr, mem_re, mem_we, mem_a, mem_d));
        else if (last_was_write_back && last_row == prev_addr)
          write_back_then_write++;
      end else begin
        if (mem_re !== 1'b1 || mem_we !== 1'b0 || mem_a !== prev_addr)
          fail($sformatf("read of row %0d issued as re %b we %b a %0d",
                         prev_addr, mem_re, mem_we, mem_a));
        else if (last_was_write_back && last_row == prev_addr)
          write_back_then_read++;
      end
      if (refresh_pending && prev_rst)
        fail($sformatf("refresh of row %0d has no write-back", refresh_row_read));
      refresh_pending = 0;
      last_was_processor_write = prev_we;
      last_was_write_back = 0;
      last_row = prev_addr;
    end else if (mem_we === 1'b1) begin
      if (!refresh_pending)
        fail($sformatf("write of row %0d with no request or refresh read", mem_a));
      else if (mem_a !== refresh_row_read)
        fail($sformatf("write-back of row %0d went to row %0d", refresh_row_read, mem_a));
      else if (mem_d !== reference[mem_a])
        fail($sformatf("write-back of row %0d wrote %h, holds %h", mem_a, mem_d, reference[mem_a]));
      else begin
        if (cycle - last_cycle[mem_a] > age_max) age_max = cycle - last_cycle[mem_a];
        last_cycle[mem_a] = cycle;
        last_time[mem_a] = $realtime;
        overdue[mem_a] = 0;
        stale[mem_a] = 0;
        refreshes++;
        next_row = mem_a + 1'b1;
      end
      refresh_pending = 0;
      last_was_processor_write = 0;
      last_was_write_back = 1;
      last_row = mem_a;
    end else begin
      if (refresh_pending && prev_rst)
        fail($sformatf("refresh of row %0d has no write-back", refresh_row_read));
      refresh_pending = 0;
      is_refresh_read = mem_re === 1'b1;
      if (is_refresh_read) begin
        refresh_pending = 1;
        refresh_row_read = mem_a;
        if (last_was_processor_write && last_row == mem_a) write_then_refresh++;
        if (!prev_req) idle_refreshes++;
        else if (!prev_busy) forced_refreshes++;
      end
      last_was_processor_write = 0;
      last_was_write_back = 0;
    end

    // Schedule reference. A row falls due every INTERVAL cycles from reset. The refresh must
    // take the first idle cycle, and a busy port is stalled after exactly PATIENCE cycles.
    if (prev_rst) begin
      if (due && !prev_write_back && !prev_busy) begin
        if (!prev_req && !is_refresh_read)
          fail("idle cycle not taken by the due refresh");
        if (prev_req && due_wait < PATIENCE && !prev_accept)
          fail($sformatf("processor stalled after %0d busy cycles", due_wait));
        if (prev_req && due_wait == PATIENCE && !is_refresh_read)
          fail($sformatf("refresh not forced after %0d busy cycles", PATIENCE));
      end
      if (is_refresh_read && !due && !prev_busy)
        fail($sformatf("refresh of row %0d with none due", mem_a));
    end
    if (!prev_rst) begin
      position = 0;
      due = 0;
      due_wait = 0;
    end else begin
      if (is_refresh_read)
        due_wait = 0;
      else if (due && due_wait < PATIENCE)
        due_wait++;
      if (position == INTERVAL - 1)
        due = 1;
      else if (is_refresh_read)
        due = 0;
      position = position == INTERVAL - 1 ? 0 : position + 1;
    end

    // read data
    if (read_head != read_tail && read_due[read_head % 64] == cycle) begin
      if (rvalid !== 1'b1)
        fail($sformatf("no rvalid for the read of row %0d", read_row[read_head % 64]));
      else if (rdata !== read_data[read_head % 64])
        fail($sformatf("read of row %0d returned %h, expected %h",
                       read_row[read_head % 64], rdata, read_data[read_head % 64]));
      read_head++;
    end else if (rvalid === 1'b1)
      fail("rvalid with no read outstanding");
    if (prev_rst && rst_n && rvalid !== 1'b1 && rdata !== prev_rdata)
      fail($sformatf("rdata moved from %h to %h without a read", prev_rdata, rdata));

    // refresh bounds
    check_ages();

    // requests
    accept = rst_n && req && ready;
    if (rst_n && req && !ready) begin
      waited++;
      if (refresh_busy) burst_waits++;
      if (waited > wait_max) wait_max = waited;
      if (waited > WAIT_LIMIT && !wait_reported) begin
        wait_reported = 1;
        fail($sformatf("request waited more than %0d cycles", WAIT_LIMIT));
      end
    end else begin
      waited = 0;
      wait_reported = 0;
    end

    if (accept) begin
      if (we)
        reference[addr] = wdata;
      else begin
        read_due[read_tail % 64] = cycle + 3;
        read_data[read_tail % 64] = reference[addr];
        read_row[read_tail % 64] = addr;
        read_tail++;
      end
    end
    if (!rst_n) begin
      read_head = read_tail;
      next_row = '0;
      if (refresh_busy === 1'b1) reset_in_burst++;
    end

    prev_accept = accept;
    prev_we = we;
    prev_addr = addr;
    prev_wdata = wdata;
    prev_req = rst_n && req;
    prev_busy = refresh_busy === 1'b1;
    prev_rst = rst_n;
    prev_rdata = rdata;
  end

  // processor traffic
  integer req_percent = 0;
  // Half the random requests go to the row that is refreshed next, so that refresh and
  // access of one row often meet.
  localparam int AIM_PERCENT = 50;
  localparam int WRITE_PERCENT = 50;
  bit directed [$];
  logic [3:0] directed_addr [$];
  logic [15:0] directed_data [$];

  function automatic integer chance();
    return $unsigned($random(seed)) % 100;
  endfunction

  always @(posedge clk) begin : driver
    if (!rst_n) begin
      req <= 1'b0;
    end else if (!req || ready) begin
      if (directed.size() > 0) begin
        req <= 1'b1;
        we <= directed.pop_front();
        addr <= directed_addr.pop_front();
        wdata <= directed_data.pop_front();
      end else if (chance() < req_percent) begin
        req <= 1'b1;
        we <= chance() < WRITE_PERCENT;
        addr <= chance() < AIM_PERCENT ? next_row : 4'($random(seed));
        wdata <= 16'($random(seed));
      end else
        req <= 1'b0;
    end
  end

  // sequences
  task automatic cycles(input integer count);
    repeat (count) @(negedge clk);
  endtask

  task automatic push(input bit write, input [3:0] row, input [15:0] data);
    directed.push_back(write);
    directed_addr.push_back(row);
    directed_data.push_back(data);
  endtask

  task automatic drain();
    integer limit;
    limit = 0;
    while ((directed.size() > 0 || req) && limit < 1000) begin
      @(negedge clk);
      limit++;
    end
    if (limit == 1000) fail("directed requests not accepted");
  endtask

  task automatic pulse_refresh_all();
    @(negedge clk);
    refresh_all = 1'b1;
    @(negedge clk);
    refresh_all = 1'b0;
  endtask

  task automatic wait_burst();
    integer limit;
    limit = 0;
    while (refresh_busy !== 1'b0 && limit < 100) begin
      @(negedge clk);
      limit++;
    end
    if (limit == 100) fail("refresh_all burst did not finish");
  endtask

  task automatic reset_for(input integer count);
    @(negedge clk);
    rst_n = 1'b0;
    cycles(count);
    rst_n = 1'b1;
  endtask

  task automatic stop_clock();
    pulse_refresh_all();
    wait_burst();
    clock_on = 1'b0;
    #(STOP_NS);
    refresh_all = 1'b1;
    clock_on = 1'b1;
    @(negedge clk);
    refresh_all = 1'b0;
    wait_burst();
    clock_stops++;
  endtask

  task automatic traffic(input integer count, input integer percent);
    req_percent = percent;
    cycles(count);
    req_percent = 0;
  endtask

  task automatic start_ages();
    for (int r = 0; r < ROWS; r++) begin
      last_cycle[r] = cycle;
      last_time[r] = $realtime;
      overdue[r] = 0;
      stale[r] = 0;
    end
  endtask

  task automatic read_back();
    drain();
    for (int r = 0; r < ROWS; r++) push(0, r, '0);
    drain();
    cycles(4);
  endtask

  task automatic short_run();
    // random traffic with refresh colliding
    traffic(3000, 60);

    // busy port forces stalls
    traffic(400, 100);

    // sparse traffic and a burst under load
    traffic(300, 30);
    req_percent = 80;
    pulse_refresh_all();
    wait_burst();
    traffic(300, 80);

    // clock stop bracketed by bursts
    req_percent = 50;
    stop_clock();
    traffic(500, 50);

    // reset in the middle of a burst
    pulse_refresh_all();
    wait_burst();
    pulse_refresh_all();
    cycles(8);
    req_percent = 0;
    reset_for(3);
    pulse_refresh_all();
    wait_burst();
    traffic(1500, 60);
  endtask

  task automatic record_run();
    real end_ns, next_stop_ns;
    end_ns = record_ms * 1.0e6;
    next_stop_ns = end_ns < 2.0e6 ? end_ns / 2.0 : 1.0e6;
    while ($realtime < end_ns) begin
      traffic(2000 + chance() * 100, 10 + chance() * 8 / 10);
      if (chance() < 20) traffic(100 + chance() * 2, 100);
      if (chance() < 10) begin
        req_percent = 50;
        pulse_refresh_all();
        wait_burst();
        req_percent = 0;
      end
      if ($realtime > next_stop_ns) begin
        req_percent = 50;
        stop_clock();
        req_percent = 0;
        next_stop_ns = next_stop_ns + 1.0e6;
      end
    end
  endtask

  // main sequence
  initial begin
    void'($value$plusargs("record_ms=%f", record_ms));
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("vdd=%f", vdd));
    void'($value$plusargs("vwl=%f", vwl));
    void'($value$plusargs("vref=%f", vref));
    for (int r = 0; r < ROWS; r++) reference[r] = 'x;
    for (int i = 0; i < 8; i++) x_reported[i] = 0;
    start_ages();

    cycles(4);
    rst_n = 1'b1;
    start_ages();

    // fill every row
    for (int r = 0; r < ROWS; r++) push(1, r, 16'($random(seed)));
    drain();

    if (record_ms > 0.0) record_run();
    else short_run();

    read_back();
    check_ages();

    // traffic coverage
    if (refreshes == 0) fail("no refresh seen");
    if (write_then_refresh == 0) fail("no refresh right after a write of its row");
    if (write_back_then_read == 0) fail("no read right after a write-back of its row");
    if (write_back_then_write == 0) fail("no write right after a write-back of its row");
    if (idle_refreshes == 0) fail("no refresh in an idle cycle");
    if (forced_refreshes == 0) fail("no refresh forced by a busy port");
    if (burst_waits == 0) fail("no request waited for a burst");
    if (clock_stops == 0) fail("no clock stop");
    if (record_ms == 0.0 && reset_in_burst == 0) fail("no reset during a burst");

    // model counters
    if (macro.lost_bits != 0) fail($sformatf("model lost %0d bits", macro.lost_bits));
    if (macro.timing_errors != 0)
      fail($sformatf("model saw %0d timing errors", macro.timing_errors));

    $display("cycles = %0d", cycle);
    $display("refreshes = %0d", refreshes);
    $display("forced_refreshes = %0d", forced_refreshes);
    $display("longest_refresh_gap_cycles = %0d", age_max);
    $display("longest_wait_cycles = %0d", wait_max);
    if (record_ms > 0.0) $display("lost_bits = %0d", macro.lost_bits);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
