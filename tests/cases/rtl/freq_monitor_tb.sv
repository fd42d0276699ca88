`timescale 1ns/1fs

module freq_monitor_tb;

  localparam real REF_NS = 32.0;

  logic        clk_ref = 1'b0;
  logic        rst_n = 1'b1;
  logic        fb = 1'b0;
  logic        restart = 1'b0;
  logic [3:0]  window_log2;
  logic [11:0] limit_lo;
  logic [11:0] limit_hi;
  logic [11:0] count;
  logic        count_valid;
  logic        out_of_limits;
  logic [11:0] fb_count;

  freq_monitor dut (.*);

  always #(REF_NS / 2) clk_ref = !clk_ref;

  int  numerator;
  int  window;
  int  lo;
  int  hi;
  int  rewindow;
  bit  burst;
  bit  running = 1'b1;
  int  cycle = 0;
  int  last_valid = -1;

  // fb edges at exact multiples of its period, so rounding never accumulates
  real period;
  real first_edge = 7.3;

  initial begin
    if (!$value$plusargs("numerator=%d", numerator)) numerator = 32;
    if (!$value$plusargs("window=%d", window)) window = 5;
    if (!$value$plusargs("limit_lo=%d", lo)) lo = 0;
    if (!$value$plusargs("limit_hi=%d", hi)) hi = 4095;
    burst = $test$plusargs("burst");
    if (!$value$plusargs("restart=%d", rewindow)) rewindow = 0;
    window_log2 = window[3:0];
    limit_lo = lo[11:0];
    limit_hi = hi[11:0];
    period = REF_NS * 32.0 / numerator;
  end

  initial begin
    #(first_edge);
    for (int n = 1; running; n++) begin
      fb = 1'b1;
      #(first_edge + (n - 0.5) * period - $realtime);
      fb = 1'b0;
      #(first_edge + n * period - $realtime);
    end
  end

  always @(posedge clk_ref) begin
    cycle++;
    if (count_valid) begin
      if (last_valid >= 0)
        $display("spacing = %0d", cycle - last_valid);
      last_valid = cycle;
    end
  end

  task automatic next_window();
    @(posedge clk_ref);
    while (!count_valid)
      @(posedge clk_ref);
  endtask

  initial begin
    #1 rst_n = 1'b0;
    #100 rst_n = 1'b1;

    // the first window after release must already be whole
    if ($test$plusargs("first")) begin
      next_window();
      $display("count = %0d", count);
      $finish;
    end

    // first two windows hold the release of reset
    repeat (2) next_window();

    // a write of WINDOW eleven cycles into a window starts a whole new one
    if (rewindow > 0) begin
      next_window();
      repeat (11) @(posedge clk_ref);
      @(negedge clk_ref);
      restart = 1'b1;
      window_log2 = rewindow[3:0];
      @(negedge clk_ref);
      restart = 1'b0;
      last_valid = cycle;
      repeat (2) begin
        next_window();
        $display("count = %0d", count);
      end
    end else if (!burst)
      repeat (4) begin
        next_window();
        $display("count = %0d", count);
        $display("out_of_limits = %0d", out_of_limits);
      end
    else begin
      // one pulse rising in a window and falling in the next
      running = 1'b0;
      repeat (2) next_window();
      fork
        begin
          #(10 * REF_NS) fb = 1'b1;
          #(30 * REF_NS) fb = 1'b0;
        end
      join_none
      repeat (3) begin
        next_window();
        $display("count = %0d", count);
      end
    end
    $finish;
  end

endmodule
