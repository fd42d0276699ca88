`timescale 1ns/1ps

module sequencer (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       override,
  input  logic       search_done,
  input  logic [3:0] band,
  input  logic       checked,
  input  logic       full,
  input  logic       exact,
  input  logic       far,
  input  logic       slow,
  input  logic       fast,
  input  logic       quiet,
  input  logic       pinned_low,
  input  logic       pinned_high,
  output logic [2:0] state,
  output logic       bias_en,
  output logic       preset,
  output logic       cp_en,
  output logic       lock,
  output logic       lol,
  output logic       search_start,
  output logic       step_up,
  output logic       step_down
);

  localparam logic [2:0] OFF     = 3'd0;
  localparam logic [2:0] BIAS    = 3'd1;
  localparam logic [2:0] PRESET  = 3'd2;
  localparam logic [2:0] SEARCH  = 3'd3;
  localparam logic [2:0] LOCKING = 3'd4;
  localparam logic [2:0] LOCKED  = 3'd5;
  localparam logic [2:0] LOST    = 3'd6;
  localparam logic [2:0] FAIL    = 3'd7;

  // cycles from the entry to BIAS, and of a retry's preset
  localparam logic [6:0] BIAS_END   = 7'd31;
  localparam logic [6:0] PRESET_END = 7'd93;
  localparam logic [6:0] RETRY_END  = 7'd79;
  localparam logic [6:0] TIMEOUT    = 7'd15;
  localparam logic [6:0] EARLY      = 7'd4;

  logic [2:0] state_next;
  logic [6:0] timer;
  logic [6:0] timer_next;
  logic       retried;
  logic       retried_next;
  logic       start_next;
  logic       up_next;
  logic       down_next;
  logic       locked;
  logic       timeout;
  logic       pinned;
  logic       retry;
  logic       up;
  logic       down;

  // in LOCKING and LOST, at a window's end: lock, a step on a pinned loop, or the backstop
  assign locked  = checked && full && exact && quiet;
  assign timeout = checked && timer == TIMEOUT;
  assign pinned  = checked && (pinned_low || pinned_high)
                   && (state == LOST || (!override && timer >= EARLY));
  assign retry   = pinned || timeout;
  assign up      = pinned ? pinned_high : slow;
  assign down    = pinned ? !pinned_high : fast;

  always_comb begin
    state_next   = state;
    timer_next   = timer + 7'd1;
    retried_next = retried;
    start_next   = 1'b0;
    up_next      = 1'b0;
    down_next    = 1'b0;

    if (!enable) begin
      state_next   = OFF;
      retried_next = 1'b0;
    end else begin
      case (state)
        OFF: begin
          state_next   = BIAS;
          timer_next   = '0;
          retried_next = 1'b0;
        end

        BIAS:
          if (timer == BIAS_END)
            state_next = PRESET;

        PRESET:
          if (retried && timer == RETRY_END) begin
            state_next = LOCKING;
            timer_next = '0;
          end else if (!retried && timer == PRESET_END) begin
            state_next = SEARCH;
            start_next = 1'b1;
          end

        SEARCH:
          if (search_done) begin
            state_next = LOCKING;
            timer_next = '0;
          end

        // the timer counts 32-cycle windows from here on; LOST retries as LOCKING does, and a step
        // taken in either counts against the one retry allowed since the last lock
        LOCKING, LOST: begin
          timer_next = checked ? timer + 7'd1 : timer;
          if (locked) begin
            state_next = LOCKED;
            timer_next = '0;
          end else if (retry) begin
            if (override || retried || !(up || down) || (up && band == 4'd15) || (down && band == 4'd0))
              state_next = FAIL;
            else begin
              state_next   = PRESET;
              timer_next   = '0;
              retried_next = 1'b1;
              up_next      = up;
              down_next    = down;
            end
          end
        end

        // a lock held for a whole 256-cycle window allows one more retry
        LOCKED: begin
          timer_next = checked ? timer + 7'd1 : timer;
          if (checked && (far || pinned_low || pinned_high)) begin
            state_next = LOST;
            timer_next = '0;
          end else if (checked && timer == 7'd7)
            retried_next = 1'b0;
        end

        default: ;
      endcase
    end
  end

  // outputs follow the next state, so every one is a flip-flop
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state        <= OFF;
      timer        <= '0;
      retried      <= 1'b0;
      bias_en      <= 1'b0;
      preset       <= 1'b0;
      cp_en        <= 1'b0;
      lock         <= 1'b0;
      lol          <= 1'b0;
      search_start <= 1'b0;
      step_up      <= 1'b0;
      step_down    <= 1'b0;
    end else begin
      state        <= state_next;
      timer        <= timer_next;
      retried      <= retried_next;
      bias_en      <= state_next != OFF;
      preset       <= state_next == BIAS || state_next == PRESET || state_next == SEARCH;
      cp_en        <= state_next == LOCKING || state_next == LOCKED || state_next == LOST;
      lock         <= state_next == LOCKED;
      lol          <= state_next == LOST;
      search_start <= start_next;
      step_up      <= up_next;
      step_down    <= down_next;
    end

endmodule
