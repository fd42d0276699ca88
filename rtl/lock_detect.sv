`timescale 1ns/1ps

module lock_detect (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        run,
  input  logic [11:0] fb_count,
  input  logic        low,
  input  logic        high,
  output logic        checked,
  output logic        full,
  output logic        exact,
  output logic        far,
  output logic        slow,
  output logic        fast,
  output logic        quiet,
  output logic        pinned_low,
  output logic        pinned_high
);

  // window boundaries, newest in the low bits
  logic [79:0] history;
  logic [7:0]  rail_history;
  logic [4:0]  phase;
  logic [2:0]  windows;
  logic [9:0]  span;
  logic        boundary;

  // the window in progress: low or high at any cycle, and each at every cycle
  logic        rail_seen;
  logic        low_whole;
  logic        high_whole;
  logic        rail_now;

  assign boundary = run && phase == 5'd31;
  assign span     = fb_count[9:0] - history[79:70];
  assign rail_now = rail_seen || low || high;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      history      <= '0;
      rail_history <= '0;
      phase        <= '0;
      windows      <= '0;
      rail_seen    <= 1'b0;
      low_whole    <= 1'b1;
      high_whole   <= 1'b1;
      checked      <= 1'b0;
      full         <= 1'b0;
      exact        <= 1'b0;
      far          <= 1'b0;
      slow         <= 1'b0;
      fast         <= 1'b0;
      quiet        <= 1'b0;
      pinned_low   <= 1'b0;
      pinned_high  <= 1'b0;
    end else begin
      checked <= boundary;

      // idle while the loop is open, holding the start of the first window
      if (!run) begin
        phase        <= '0;
        windows      <= '0;
        history[9:0] <= fb_count[9:0];
        rail_history <= '0;
        rail_seen    <= 1'b0;
        low_whole    <= 1'b1;
        high_whole   <= 1'b1;
      end else begin
        phase <= phase + 5'd1;
        if (boundary) begin
          history      <= {history[69:0], fb_count[9:0]};
          rail_history <= {rail_history[6:0], rail_now};
          if (windows != 3'd7)
            windows <= windows + 3'd1;
          full        <= windows == 3'd7;
          exact       <= span == 10'd256;
          far         <= span <= 10'd254 || span >= 10'd258;
          slow        <= span < 10'd256;
          fast        <= span > 10'd256;
          quiet       <= rail_history[6:0] == 7'd0 && !rail_now;
          pinned_low  <= low_whole && low;
          pinned_high <= high_whole && high;
          rail_seen   <= 1'b0;
          low_whole   <= 1'b1;
          high_whole  <= 1'b1;
        end else begin
          rail_seen  <= rail_now;
          low_whole  <= low_whole && low;
          high_whole <= high_whole && high;
        end
      end
    end

endmodule
