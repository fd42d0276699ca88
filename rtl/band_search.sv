`timescale 1ns/1ps

module band_search (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        clear,
  input  logic        start,
  input  logic        override,
  input  logic [3:0]  override_band,
  input  logic        step_up,
  input  logic        step_down,
  input  logic [11:0] fb_count,
  output logic [3:0]  band,
  output logic        done
);

  logic       busy;
  logic       last;
  logic       kept;
  logic [3:0] trial_bit;
  logic [3:0] result;
  logic [6:0] timer;
  logic [8:0] start_count;
  logic [8:0] measured;
  logic [6:0] distance;
  logic [6:0] low_distance;
  logic [6:0] high_distance;
  logic       below;
  logic [3:0] next_result;
  logic       next_kept;
  logic       window_end;

  // a 64-cycle count stays below 512 for any fb under 250 MHz
  assign measured    = fb_count[8:0] - start_count;
  assign below       = measured < 9'd64;
  assign next_result = below ? band : result;
  assign next_kept   = kept || below;
  assign window_end  = busy && timer == 7'd79;

  // distance from the target of 64, saturating at 127
  always_comb
    if (below)
      distance = 7'd64 - 7'(measured);
    else if (measured < 9'd192)
      distance = 7'(measured - 9'd64);
    else
      distance = 7'd127;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      band          <= '0;
      done          <= 1'b0;
      busy          <= 1'b0;
      last          <= 1'b0;
      kept          <= 1'b0;
      trial_bit     <= '0;
      result        <= '0;
      timer         <= '0;
      start_count   <= '0;
      low_distance  <= '0;
      high_distance <= '0;
    end else begin
      done <= 1'b0;

      if (clear) begin
        band <= '0;
        busy <= 1'b0;
      end else if (start && override) begin
        band <= override_band;
        done <= 1'b1;
      end else if (start) begin
        band      <= 4'b1000;
        trial_bit <= 4'b1000;
        result    <= '0;
        kept      <= 1'b0;
        last      <= 1'b0;
        timer     <= '0;
        busy      <= 1'b1;
      end else if (step_up) begin
        band <= band + 4'd1;
      end else if (step_down) begin
        band <= band - 4'd1;
      end else if (busy) begin
        timer <= window_end ? 7'd0 : timer + 7'd1;

        // settle 16 cycles, then count over 64
        if (timer == 7'd15)
          start_count <= fb_count[8:0];

        if (window_end && !last) begin
          result    <= next_result;
          kept      <= next_kept;
          trial_bit <= trial_bit >> 1;
          if (below)
            low_distance <= distance;
          else
            high_distance <= distance;

          // after the last trial count the band above the result, which is the band just
          // counted when that trial was above the target, or band 0 when no trial was below
          if (trial_bit != 4'b0001)
            band <= next_result | (trial_bit >> 1);
          else if (next_result == 4'd15) begin
            busy <= 1'b0;
            done <= 1'b1;
          end else begin
            last <= 1'b1;
            if (!next_kept)
              band <= 4'd0;
            else if (below)
              band <= band + 4'd1;
          end
        end

        // keep the nearer of the pair, the lower one on a tie
        if (window_end && last) begin
          busy <= 1'b0;
          done <= 1'b1;
          if (!kept)
            band <= {3'd0, high_distance < distance};
          else if (!(distance < low_distance))
            band <= result;
        end
      end
    end

endmodule
