`timescale 1ns/1ps

module regs (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [2:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_we,
  output logic [15:0] reg_rdata,
  output logic        enable,
  output logic        override,
  output logic [3:0]  override_band,
  output logic [3:0]  window_log2,
  output logic [11:0] limit_lo,
  output logic [11:0] limit_hi,
  output logic        window_written,
  input  logic [2:0]  state,
  input  logic [3:0]  band,
  input  logic        lock,
  input  logic        lol,
  input  logic        low,
  input  logic        high,
  input  logic [11:0] count,
  input  logic        count_valid,
  input  logic        out_of_limits
);

  localparam logic [2:0] CTRL     = 3'd0;
  localparam logic [2:0] WINDOW   = 3'd1;
  localparam logic [2:0] LIMIT_LO = 3'd2;
  localparam logic [2:0] LIMIT_HI = 3'd3;
  localparam logic [2:0] STATUS   = 3'd4;
  localparam logic [2:0] COUNT    = 3'd5;

  localparam logic [2:0] FAIL = 3'd7;

  logic        ctrl_write;
  logic [3:0]  window_write;
  logic        lol_seen;
  logic        low_seen;
  logic        high_seen;
  logic        test_pending;
  logic        test_running;
  logic        test_done;
  logic        test_pass;
  logic [11:0] test_count;

  assign ctrl_write     = reg_we && reg_addr == CTRL;
  assign window_written = reg_we && reg_addr == WINDOW;
  assign window_write   = reg_wdata[3:0] < 4'd5 ? 4'd5 : reg_wdata[3:0] > 4'd10 ? 4'd10 : reg_wdata[3:0];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      enable        <= 1'b1;
      override      <= 1'b0;
      override_band <= '0;
      window_log2   <= 4'd5;
      limit_lo      <= 12'd31;
      limit_hi      <= 12'd33;
      lol_seen      <= 1'b0;
      low_seen      <= 1'b0;
      high_seen     <= 1'b0;
      test_pending  <= 1'b0;
      test_running  <= 1'b0;
      test_done     <= 1'b0;
      test_pass     <= 1'b0;
      test_count    <= '0;
    end else begin
      if (ctrl_write) begin
        enable        <= reg_wdata[0];
        override      <= reg_wdata[1];
        override_band <= reg_wdata[7:4];
      end
      if (window_written)
        window_log2 <= window_write;
      if (reg_we && reg_addr == LIMIT_LO)
        limit_lo <= reg_wdata[11:0];
      if (reg_we && reg_addr == LIMIT_HI)
        limit_hi <= reg_wdata[11:0];

      // loss of lock and the rail flags stay visible until the next write of CTRL
      if (lol)
        lol_seen <= 1'b1;
      else if (ctrl_write)
        lol_seen <= 1'b0;
      if (low)
        low_seen <= 1'b1;
      else if (ctrl_write)
        low_seen <= 1'b0;
      if (high)
        high_seen <= 1'b1;
      else if (ctrl_write)
        high_seen <= 1'b0;

      // self-test skips the window in progress and keeps the next whole one
      if (ctrl_write && reg_wdata[8]) begin
        test_pending <= 1'b1;
        test_running <= 1'b0;
        test_done    <= 1'b0;
        test_pass    <= 1'b0;
      end else if (test_pending && count_valid) begin
        if (!test_running)
          test_running <= 1'b1;
        else begin
          test_pending <= 1'b0;
          test_running <= 1'b0;
          test_done    <= 1'b1;
          test_pass    <= !out_of_limits;
          test_count   <= count;
        end
      end
    end

  always_comb
    case (reg_addr)
      CTRL:     reg_rdata = {7'd0, test_pending, override_band, 2'd0, override, enable};
      WINDOW:   reg_rdata = {12'd0, window_log2};
      LIMIT_LO: reg_rdata = {4'd0, limit_lo};
      LIMIT_HI: reg_rdata = {4'd0, limit_hi};
      STATUS:   reg_rdata = {high_seen, low_seen, high, low, test_pass, test_done, state == FAIL, lol_seen, lock, band,
                             state};
      COUNT:    reg_rdata = {4'd0, test_count};
      default:  reg_rdata = '0;
    endcase

endmodule
