// semkeep_refresh sits between the processor and the Semkeep macro and keeps its gain cells
// refreshed. Every INTERVAL clock cycles the next row falls due, and it is read and written back
// with the same data in the following cycle, either in the first cycle the processor leaves idle
// or, after 32 busy cycles, with the processor stalled for those two cycles. A refresh_all request
// refreshes all 16 rows in one burst, which is needed before and after a clock stop because the
// interval counts clock cycles.

module semkeep_refresh #(
  // At the slowest clock of 100 MHz, 80 cycles bring every row round in 12.8 us, and a refresh
  // postponed by a busy port adds at most 34 cycles, within the specification's 20 us retention.
  parameter int unsigned INTERVAL = 80
) (
  input  logic        clk,
  input  logic        rst_n,

  // processor port
  input  logic        req,
  input  logic        we,
  input  logic [3:0]  addr,
  input  logic [15:0] wdata,
  output logic        ready,
  output logic [15:0] rdata,
  output logic        rvalid,
  input  logic        refresh_all,
  output logic        refresh_busy,

  // macro port
  output logic        mem_re,
  output logic        mem_we,
  output logic [3:0]  mem_a,
  output logic [15:0] mem_d,
  input  logic [15:0] mem_q
);

  localparam int unsigned PATIENCE = 32;

  // A due row must be served before the next one falls due, or a tick is lost.
  if (INTERVAL < PATIENCE + 8) begin : interval_check
    $error("semkeep_refresh: INTERVAL must be at least %0d cycles", PATIENCE + 8);
  end

  logic [$clog2(INTERVAL)-1:0] interval_count;
  logic                        tick;
  logic                        due;
  logic [5:0]                  wait_count;
  logic [3:0]                  row;
  logic                        refresh_read;
  logic                        write_back;
  logic                        burst_request;
  logic                        burst;
  logic                        burst_end;
  logic [3:0]                  burst_count;
  logic [15:0]                 data;
  logic                        read_issued;
  logic                        read_sampled;
  logic                        forced;
  logic                        start_refresh;
  logic                        accept;

  // arbitration
  assign tick          = interval_count == $bits(interval_count)'(INTERVAL - 1);
  assign forced        = due && wait_count == 6'(PATIENCE);
  assign ready         = !(refresh_read || burst || burst_request || forced);
  assign accept        = req && ready;
  assign start_refresh = !refresh_read && (burst || burst_request || forced || (due && !req));

  // refresh_busy holds until the macro has taken the last write-back, so the clock may stop
  // as soon as it falls.
  assign refresh_busy = burst_request || burst || burst_end;

  // The write-back takes the word straight from Q, which the constraints take 3.7 ns after the
  // read's edge, so no register sits in the refresh path.
  assign mem_d = write_back ? mem_q : data;

  // schedule
  always_ff @(posedge clk) begin
    if (!rst_n) begin
      interval_count <= '0;
      due            <= 1'b0;
      wait_count     <= '0;
    end else begin
      interval_count <= tick ? '0 : interval_count + 1'b1;

      if (tick)
        due <= 1'b1;
      else if (start_refresh)
        due <= 1'b0;

      if (start_refresh)
        wait_count <= '0;
      else if (due && !forced)
        wait_count <= wait_count + 1'b1;
    end
  end

  // refresh and burst
  always_ff @(posedge clk) begin
    if (!rst_n) begin
      row           <= '0;
      refresh_read  <= 1'b0;
      burst_request <= 1'b0;
      burst         <= 1'b0;
      burst_count   <= '0;
      burst_end     <= 1'b0;
    end else begin
      refresh_read <= start_refresh;
      burst_end    <= 1'b0;

      if (refresh_read)
        row <= row + 1'b1;

      if (refresh_all && !refresh_busy)
        burst_request <= 1'b1;

      if (start_refresh && burst_request) begin
        burst_request <= 1'b0;
        burst         <= 1'b1;
        burst_count   <= '0;
      end else if (refresh_read && burst) begin
        burst_count <= burst_count + 1'b1;
        if (burst_count == 4'd15) begin
          burst     <= 1'b0;
          burst_end <= 1'b1;
        end
      end
    end
  end

  // macro commands
  always_ff @(posedge clk) begin
    if (!rst_n) begin
      mem_re      <= 1'b0;
      mem_we      <= 1'b0;
      mem_a       <= '0;
      write_back  <= 1'b0;
      data        <= '0;
      read_issued <= 1'b0;
    end else begin
      mem_re      <= 1'b0;
      mem_we      <= 1'b0;
      write_back  <= 1'b0;
      read_issued <= 1'b0;

      if (refresh_read) begin
        mem_we     <= 1'b1;
        mem_a      <= row;
        write_back <= 1'b1;
      end else if (start_refresh) begin
        mem_re <= 1'b1;
        mem_a  <= row;
      end else if (accept) begin
        mem_re      <= !we;
        mem_we      <= we;
        mem_a       <= addr;
        read_issued <= !we;
        if (we)
          data <= wdata;
      end
    end
  end

  // The macro's Q is unknown until its first read, so rdata loads only after a processor read.
  always_ff @(posedge clk) begin
    if (!rst_n) begin
      read_sampled <= 1'b0;
      rvalid       <= 1'b0;
      rdata        <= '0;
    end else begin
      read_sampled <= read_issued;
      rvalid       <= read_sampled;
      if (read_sampled)
        rdata <= mem_q;
    end
  end

endmodule
