`timescale 1ns/1ps

module freq_monitor (
  input  logic        clk_ref,
  input  logic        rst_n,
  input  logic        fb,
  input  logic        restart,
  input  logic [3:0]  window_log2,
  input  logic [11:0] limit_lo,
  input  logic [11:0] limit_hi,
  output logic [11:0] count,
  output logic        count_valid,
  output logic        out_of_limits,
  output logic [11:0] fb_count
);

  function automatic logic [11:0] to_binary(input logic [11:0] gray);
    logic [11:0] binary;
    binary[11] = gray[11];
    for (int i = 10; i >= 0; i--)
      binary[i] = binary[i + 1] ^ gray[i];
    return binary;
  endfunction

  function automatic logic [11:0] to_gray(input logic [11:0] binary);
    return binary ^ (binary >> 1);
  endfunction

  // fb domain
  logic        fb_rst_n;
  logic [11:0] fb_gray;

  reset_sync fb_reset (.clk(fb), .rst_n(rst_n), .sync_rst_n(fb_rst_n));

  always_ff @(posedge fb or negedge fb_rst_n)
    if (!fb_rst_n)
      fb_gray <= '0;
    else
      fb_gray <= to_gray(to_binary(fb_gray) + 12'd1);

  // crossing to the reference domain
  logic        ref_rst_n;
  logic [11:0] gray_meta;
  logic [11:0] gray_sync;

  reset_sync ref_reset (.clk(clk_ref), .rst_n(rst_n), .sync_rst_n(ref_rst_n));

  // sampled on the falling edge, half a period away from the fb edges of a locked loop, so that a
  // locked loop counts exactly one edge a cycle; the second stage then has half a period to resolve
  always_ff @(negedge clk_ref or negedge ref_rst_n)
    if (!ref_rst_n)
      gray_meta <= '0;
    else
      gray_meta <= fb_gray;

  always_ff @(posedge clk_ref or negedge ref_rst_n)
    if (!ref_rst_n)
      gray_sync <= '0;
    else
      gray_sync <= gray_meta;

  assign fb_count = to_binary(gray_sync);

  // window of 2^k reference cycles
  logic [3:0]  window;
  logic [9:0]  mask;
  logic [9:0]  cycle;
  logic [11:0] start;
  logic [11:0] difference;
  logic        boundary;

  always_comb begin
    window = window_log2 < 4'd5 ? 4'd5 : window_log2 > 4'd10 ? 4'd10 : window_log2;
    for (int i = 0; i < 10; i++)
      mask[i] = window > i;
  end

  assign boundary   = (cycle & mask) == mask;
  assign difference = fb_count - start;

  // the first window starts once the sampled count has crossed both synchroniser stages
  logic [1:0] settle;

  always_ff @(posedge clk_ref or negedge ref_rst_n)
    if (!ref_rst_n) begin
      settle        <= '0;
      cycle         <= '0;
      start         <= '0;
      count         <= '0;
      count_valid   <= 1'b0;
      out_of_limits <= 1'b0;
    end else if (settle != 2'd3) begin
      settle <= settle + 2'd1;
      start  <= fb_count;
    end else if (restart) begin
      cycle       <= '0;
      start       <= fb_count;
      count_valid <= 1'b0;
    end else begin
      cycle       <= cycle + 10'd1;
      count_valid <= boundary;
      if (boundary) begin
        start         <= fb_count;
        count         <= difference;
        out_of_limits <= difference < limit_lo || difference > limit_hi;
      end
    end

endmodule
