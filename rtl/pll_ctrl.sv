`timescale 1ns/1ps

module pll_ctrl (
  input  logic        clk_ref,
  input  logic        rst_n,
  input  logic        fb,
  input  logic        low,
  input  logic        high,
  output logic        bias_en,
  output logic        preset,
  output logic        cp_en,
  output logic [3:0]  band,
  output logic        lock,
  output logic        lol,
  input  logic [2:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_we,
  output logic [15:0] reg_rdata
);

  logic        ref_rst_n;
  logic        enable;
  logic        override;
  logic [3:0]  override_band;
  logic [3:0]  window_log2;
  logic [11:0] limit_lo;
  logic [11:0] limit_hi;
  logic        window_written;
  logic [11:0] count;
  logic        count_valid;
  logic        out_of_limits;
  logic [11:0] fb_count;
  logic [2:0]  state;
  logic        search_start;
  logic        search_done;
  logic        step_up;
  logic        step_down;
  logic        checked;
  logic        full;
  logic        exact;
  logic        far;
  logic        slow;
  logic        fast;
  logic        quiet;
  logic        pinned_low;
  logic        pinned_high;

  reset_sync ref_reset (.clk(clk_ref), .rst_n(rst_n), .sync_rst_n(ref_rst_n));

  // low and high come from comparators that switch at any time
  logic low_meta;
  logic low_sync;
  logic high_meta;
  logic high_sync;

  always_ff @(posedge clk_ref or negedge ref_rst_n)
    if (!ref_rst_n) begin
      low_meta  <= 1'b0;
      low_sync  <= 1'b0;
      high_meta <= 1'b0;
      high_sync <= 1'b0;
    end else begin
      low_meta  <= low;
      low_sync  <= low_meta;
      high_meta <= high;
      high_sync <= high_meta;
    end

  freq_monitor monitor (
    .clk_ref, .rst_n, .fb, .restart(window_written), .window_log2, .limit_lo, .limit_hi,
    .count, .count_valid, .out_of_limits, .fb_count
  );

  regs registers (
    .clk(clk_ref), .rst_n(ref_rst_n), .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
    .enable, .override, .override_band, .window_log2, .limit_lo, .limit_hi, .window_written,
    .state, .band, .lock, .lol, .low(low_sync), .high(high_sync), .count, .count_valid, .out_of_limits
  );

  sequencer control (
    .clk(clk_ref), .rst_n(ref_rst_n), .enable, .override, .search_done, .band,
    .checked, .full, .exact, .far, .slow, .fast, .quiet, .pinned_low, .pinned_high,
    .state, .bias_en, .preset, .cp_en, .lock, .lol, .search_start, .step_up, .step_down
  );

  band_search search (
    .clk(clk_ref), .rst_n(ref_rst_n), .clear(!enable), .start(search_start),
    .override, .override_band, .step_up, .step_down, .fb_count,
    .band, .done(search_done)
  );

  lock_detect detector (
    .clk(clk_ref), .rst_n(ref_rst_n), .run(cp_en), .fb_count, .low(low_sync), .high(high_sync),
    .checked, .full, .exact, .far, .slow, .fast, .quiet, .pinned_low, .pinned_high
  );

endmodule
