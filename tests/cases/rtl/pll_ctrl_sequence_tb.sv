`timescale 1ns/1ps

module pll_ctrl_sequence_tb;

  localparam real REF_NS = 32.0;

  localparam int OFF     = 0;
  localparam int BIAS    = 1;
  localparam int PRESET  = 2;
  localparam int SEARCH  = 3;
  localparam int LOCKING = 4;
  localparam int LOCKED  = 5;
  localparam int LOST    = 6;
  localparam int FAIL    = 7;

  logic        clk_ref = 1'b0;
  logic        rst_n = 1'b1;
  logic        fb = 1'b0;
  logic        low;
  logic        high;
  logic        bias_en;
  logic        preset;
  logic        cp_en;
  logic [3:0]  band;
  logic        lock;
  logic        lol;
  logic [2:0]  reg_addr = 3'd4;
  logic [15:0] reg_wdata = '0;
  logic        reg_we = 1'b0;
  logic [15:0] reg_rdata;

  pll_ctrl dut (.*);

  always #(REF_NS / 2) clk_ref = !clk_ref;

  // bands 6% apart, band 5 at 1.01 of the target at the preset
  real vctrl = 0.576;
  real gain = 0.5;
  real drift = 0.0;
  real offset = 1.0;
  bit  stopped = 1'b0;
  bit  opened = 1'b0;
  bit  forced_low = 1'b0;
  bit  forced_high = 1'b0;

  function automatic real ratio();
    return offset * (0.71 + 0.06 * band + drift) * (1.0 + gain * (vctrl - 0.576));
  endfunction

  always
    if (stopped) begin
      fb = 1'b0;
      #1;
    end else begin
      fb = 1'b1;
      #(REF_NS / 2 / ratio());
      fb = 1'b0;
      #(REF_NS / 2 / ratio());
    end

  // preset holds the middle of the window and the closed loop pulls the frequency in, up to the rails
  always @(posedge clk_ref)
    if (preset)
      vctrl <= 0.576;
    else if (cp_en && !opened)
      vctrl <= vctrl + 0.05 * (1.0 - ratio()) < 0.0 ? 0.0 :
               vctrl + 0.05 * (1.0 - ratio()) > 1.2 ? 1.2 : vctrl + 0.05 * (1.0 - ratio());

  // rail monitor with 10 mV of hysteresis
  bit below = 1'b0;
  bit above = 1'b0;

  always @(vctrl) begin
    if (vctrl < 0.30)
      below = 1'b1;
    else if (vctrl > 0.31)
      below = 1'b0;
    if (vctrl > 0.87)
      above = 1'b1;
    else if (vctrl < 0.86)
      above = 1'b0;
  end

  assign low  = below || forced_low;
  assign high = above || forced_high;

  // bookkeeping
  int cycle = 0;
  int failures = 0;
  int entered [8];
  int previous_state = -1;
  int state;
  int band_trace [$];

  assign state = reg_addr == 3'd4 ? int'(reg_rdata[2:0]) : previous_state;

  task automatic check(input bit condition, input string message);
    if (!condition) begin
      failures++;
      $display("miss at cycle %0d: %s", cycle, message);
    end
  endtask

  always @(posedge clk_ref) begin
    #1;
    cycle++;
    if (state != previous_state) begin
      entered[state] = cycle;
      previous_state = state;
    end
    if (state == SEARCH && cycle > entered[SEARCH] + 1 && (band_trace.size() == 0 || band_trace[$] != band))
      band_trace.push_back(band);
    if (reg_addr == 3'd4) begin
      check(lock == (state == LOCKED), "lock differs from LOCKED");
      check(lol == (state == LOST), "lol differs from LOST");
      check(bias_en == (state != OFF), "bias_en differs from the state");
      check(preset == (state == BIAS || state == PRESET || state == SEARCH), "preset differs from the state");
      check(cp_en == (state == LOCKING || state == LOCKED || state == LOST), "cp_en differs from the state");
      check(reg_rdata[6:3] == band, "STATUS band differs from band");
      check(reg_rdata[7] == lock, "STATUS lock differs from lock");
      check(reg_rdata[9] == (state == FAIL), "STATUS fail differs from FAIL");
    end
  end

  task automatic write(input logic [2:0] address, input logic [15:0] data);
    @(negedge clk_ref);
    reg_addr  = address;
    reg_wdata = data;
    reg_we    = 1'b1;
    @(negedge clk_ref);
    reg_we    = 1'b0;
    reg_addr  = 3'd4;
  endtask

  task automatic read(input logic [2:0] address, output logic [15:0] data);
    @(negedge clk_ref);
    reg_addr = address;
    #1 data = reg_rdata;
    reg_addr = 3'd4;
  endtask

  task automatic wait_state(input int target, input int limit);
    int start = cycle;
    while (state != target && cycle - start < limit)
      @(posedge clk_ref);
    #2;
  endtask

  task automatic restart();
    rst_n = 1'b0;
    repeat (3) @(posedge clk_ref);
    band_trace.delete();
    foreach (entered[i]) entered[i] = -1;
    @(negedge clk_ref);
    rst_n = 1'b1;
  endtask

  logic [15:0] value;
  int          mark;
  string       name;

  // LOCKED to LOST with nothing pinned: the backstop steps by the count's sign, and LOCKING's timeout then fails
  task automatic backstop_from_lost(input int stepped, input string reason);
    wait_state(LOST, 1000);
    check(state == LOST, {"no LOST with ", reason});
    wait_state(PRESET, 1000);
    check(entered[PRESET] - entered[LOST] == 16 * 32, {"LOST not left at sixteen windows with ", reason});
    @(posedge clk_ref);
    #2 check(band == stepped, {"the backstop in LOST steps against the count's sign with ", reason});
    wait_state(LOCKING, 200);
    mark = cycle;
    wait_state(FAIL, 1000);
    check(state == FAIL, {"no FAIL at the timeout after the step from LOST with ", reason});
    check(cycle - mark == 16 * 32 + 1, {"FAIL away from LOCKING's timeout with ", reason});
  endtask

  initial begin
    if (!$value$plusargs("case=%s", name))
      name = "cold_start";
    #5 rst_n = 1'b0;

    if (name == "cold_start") begin
      restart();
      wait_state(LOCKED, 3000);
      check(state == LOCKED, "no lock within 3000 cycles");
      check(entered[PRESET] - entered[BIAS] == 32, "BIAS does not last 32 cycles");
      check(entered[SEARCH] - entered[BIAS] == 94, "SEARCH does not start 94 cycles after BIAS");
      check(entered[LOCKING] - entered[SEARCH] == 402, "search does not take five steps of 80 cycles");
      check(entered[LOCKED] - entered[LOCKING] >= 257, "lock before eight windows");
      check((entered[LOCKED] - entered[LOCKING] - 1) % 32 == 0, "lock away from a window's end");
      check(band_trace.size() == 4 && band_trace[0] == 8 && band_trace[1] == 4 && band_trace[2] == 6
            && band_trace[3] == 5, "search trials differ from 8, 4, 6, 5");
      check(band == 5, "search keeps a band other than 5");
      $display("bias_cycle = %0d", entered[BIAS]);
      $display("search_cycles = %0d", entered[LOCKING] - entered[SEARCH]);
      $display("lock_cycles = %0d", entered[LOCKED] - entered[BIAS]);
      $display("band = %0d", band);
    end else if (name == "loss_of_lock") begin
      restart();
      wait_state(LOCKED, 3000);
      check(state == LOCKED, "no lock within 3000 cycles");
      repeat (64) @(posedge clk_ref);
      opened = 1'b1;
      offset = 0.98;
      mark = cycle;
      begin
        wait_state(LOST, 2000);
        check(state == LOST, "no loss of lock with the loop open 2% off");
        check(cycle - mark <= 2 * 256 + 4, "loss of lock later than two 256-cycle windows");
        $display("lol_cycles = %0d", cycle - mark);
      end
      check(lol && !lock && cp_en, "LOST outputs wrong");
      opened = 1'b0;
      offset = 1.0;
      wait_state(LOCKED, 2000);
      check(state == LOCKED, "no return to LOCKED with the loop closed again");
      read(3'd4, value);
      check(value[8], "STATUS lol cleared before a CTRL write");
      write(3'd0, 16'h0001);
      read(3'd4, value);
      check(!value[8], "STATUS lol kept after a CTRL write");
      check(state == LOCKED, "CTRL write with enable set disturbs the lock");
    end else if (name == "retry") begin
      gain = 0.1;
      restart();
      wait_state(LOCKING, 1000);
      drift = 0.045;
      wait_state(PRESET, 1000);
      check(state == PRESET, "no retry with vctrl pinned low");
      check(entered[PRESET] - entered[LOCKING] >= 5 * 32 + 1, "retry within LOCKING's first four windows");
      check(entered[PRESET] - entered[LOCKING] < 16 * 32, "retry at the timeout, not on the pinned loop");
      check((entered[PRESET] - entered[LOCKING] - 1) % 32 == 0, "retry away from a window's end");
      mark = cycle;
      $display("retry_cycles = %0d", entered[PRESET] - entered[LOCKING]);
      begin
        @(posedge clk_ref);
        #2 check(band == 4, "retry does not step down to band 4");
        check(preset && !cp_en, "retry does not preset with the pump off");
        wait_state(LOCKING, 200);
        check(cycle - mark == 80, "retry preset does not last 80 cycles");
      end
      wait_state(LOCKED, 1000);
      check(state == LOCKED, "no lock after the retry");
      check(band == 4, "lock in a band other than 4");
    end else if (name == "retry_up") begin
      gain = 0.1;
      restart();
      wait_state(LOCKING, 1000);
      drift = -0.065;
      wait_state(PRESET, 1000);
      check(state == PRESET, "no retry with vctrl pinned high");
      check(entered[PRESET] - entered[LOCKING] < 16 * 32, "retry at the timeout, not on the pinned loop");
      @(posedge clk_ref);
      #2 check(band == 6, "retry does not step up to band 6");
      wait_state(LOCKED, 1000);
      check(state == LOCKED && band == 6, "no lock in band 6 after the retry");
    end else if (name == "timeout" || name == "timeout_down") begin
      restart();
      wait_state(LOCKING, 1000);
      opened = 1'b1;
      offset = name == "timeout" ? 0.985 : 1.005;
      wait_state(PRESET, 1000);
      check(state == PRESET, "no retry at the timeout");
      check(entered[PRESET] - entered[LOCKING] == 16 * 32 + 1, "timeout away from sixteen windows");
      @(posedge clk_ref);
      #2 check(band == (name == "timeout" ? 6 : 4), "the count's sign does not set the retry's direction");
      if (name == "timeout") begin
        wait_state(LOCKING, 200);
        mark = cycle;
        wait_state(FAIL, 1000);
        check(state == FAIL, "no FAIL at a second timeout");
        check(cycle - mark == 16 * 32 + 1, "second timeout away from sixteen windows");
        check(band == 6, "FAIL moved the band");
      end
    end else if (name == "stranded") begin
      gain = 0.1;
      restart();
      wait_state(LOCKING, 1000);
      drift = 0.2;
      wait_state(FAIL, 2000);
      check(state == FAIL, "no FAIL after a second retry");
      check(band == 4, "FAIL in a band other than the retry's 4");
      check(!cp_en && !preset && bias_en, "FAIL outputs wrong");
      repeat (100) @(posedge clk_ref);
      check(state == FAIL, "FAIL left on its own");
      write(3'd0, 16'h0000);
      @(posedge clk_ref);
      #2 check(state == OFF && !bias_en && !preset && !cp_en && band == 0, "enable cleared does not give OFF");
      write(3'd0, 16'h0001);
      @(posedge clk_ref);
      #2 check(state == BIAS, "enable set does not restart the sequence");
    end else if (name == "top_band") begin
      gain = 0.1;
      drift = -0.7;
      restart();
      wait_state(LOCKING, 1000);
      check(band == 15, "search does not end in band 15 when every band is slow");
      mark = entered[PRESET];
      wait_state(FAIL, 2000);
      check(state == FAIL, "a retry past band 15 does not fail");
      check(entered[PRESET] == mark, "a retry past band 15 presets again");
      check(entered[FAIL] - entered[LOCKING] < 16 * 32, "a pinned top band waits for the timeout");
    end else if (name == "override_fails") begin
      gain = 0.1;
      restart();
      repeat (4) @(posedge clk_ref);
      write(3'd0, 16'h0023);
      wait_state(LOCKING, 1000);
      mark = entered[PRESET];
      wait_state(FAIL, 1000);
      check(state == FAIL, "no FAIL with an override band that cannot lock");
      check(entered[FAIL] - entered[LOCKING] == 16 * 32 + 1, "override FAIL away from the timeout");
      check(entered[PRESET] == mark, "a retry with the band overridden");
      check(band == 2, "the override band was stepped");
    end else if (name == "rail_in_lock") begin
      restart();
      wait_state(LOCKED, 3000);
      repeat (40) @(posedge clk_ref);
      read(3'd4, value);
      check(value[15:12] == 4'd0, "rail flags in STATUS with vctrl inside the window");
      forced_high = 1'b1;
      mark = cycle;
      wait_state(LOST, 200);
      check(state == LOST, "no LOST with high asserted in lock");
      check(cycle - mark <= 2 * 32 + 4, "LOST later than a whole window of high");
      $display("rail_lost_cycles = %0d", cycle - mark);
      read(3'd4, value);
      check(value[13] && value[15] && !value[12] && !value[14], "STATUS does not show high");
      forced_high = 1'b0;
      mark = cycle;
      wait_state(LOCKED, 1000);
      check(state == LOCKED, "no lock after high released");
      check(cycle - mark >= 256, "lock within 256 cycles of high");
      read(3'd4, value);
      check(!value[13] && value[15], "STATUS does not keep high seen");
      forced_low = 1'b1;
      wait_state(LOST, 200);
      check(state == LOST, "no LOST with low asserted in lock");
      read(3'd4, value);
      check(value[12] && value[14], "STATUS does not show low");
      forced_low = 1'b0;
      repeat (4) @(posedge clk_ref);
      write(3'd0, 16'h0001);
      read(3'd4, value);
      check(value[15:12] == 4'd0, "CTRL write does not clear the rail flags seen");
    end else if (name == "fb_stopped") begin
      stopped = 1'b1;
      restart();
      wait_state(FAIL, 3000);
      check(state == FAIL, "no FAIL with fb stopped");
      check(entered[LOCKING] > 0, "fb stopped never reaches LOCKING");
    end else if (name == "fb_stops_in_lock") begin
      restart();
      wait_state(LOCKED, 3000);
      stopped = 1'b1;
      backstop_from_lost(6, "fb stopped");
    end else if (name == "lost_steps" || name == "lost_steps_again" || name == "lost_steps_twice") begin
      gain = 0.1;
      restart();
      wait_state(LOCKED, 3000);
      check(state == LOCKED && band == 5, "no lock in band 5");
      drift = -0.07;
      wait_state(LOST, 1000);
      check(state == LOST, "no LOST with band 5 too slow");
      wait_state(PRESET, 1000);
      check(state == PRESET, "LOST does not step the band with vctrl pinned high");
      check((entered[PRESET] - entered[LOST]) % 32 == 0, "step from LOST away from a window's end");
      check(entered[PRESET] - entered[LOST] < 16 * 32, "step from LOST at the backstop, not on the pinned loop");
      mark = cycle;
      $display("lost_step_cycles = %0d", entered[PRESET] - entered[LOST]);
      @(posedge clk_ref);
      #2 check(band == 6, "LOST does not step up to band 6");
      check(preset && !cp_en, "the step from LOST does not preset with the pump off");
      wait_state(LOCKING, 200);
      check(cycle - mark == 80, "the preset after LOST does not last 80 cycles");
      wait_state(LOCKED, 1000);
      check(state == LOCKED && band == 6, "no lock in band 6 after the step from LOST");
      if (name == "lost_steps_again") begin
        repeat (8 * 32 + 4) @(posedge clk_ref);
        check(state == LOCKED, "lock in band 6 not held");
        drift = -0.13;
        wait_state(PRESET, 2000);
        @(posedge clk_ref);
        #2 check(band == 7, "a lock held for 256 cycles does not allow another step");
        wait_state(LOCKED, 1000);
        check(state == LOCKED && band == 7, "no lock in band 7 after the second loss");
      end else if (name == "lost_steps_twice") begin
        drift = -0.13;
        wait_state(FAIL, 2000);
        check(state == FAIL, "a second step within 256 cycles of the lock does not end in FAIL");
        check(entered[LOST] - entered[LOCKED] < 8 * 32, "lock in band 6 held for 256 cycles");
        check(band == 6, "FAIL moved the band");
      end
    end else if (name == "lost_backstop") begin
      restart();
      wait_state(LOCKED, 3000);
      opened = 1'b1;
      offset = 1.015;
      backstop_from_lost(4, "the loop open 1.5% fast");
    end else if (name == "lost_top_band") begin
      gain = 0.1;
      drift = -0.605;
      restart();
      wait_state(LOCKED, 3000);
      check(state == LOCKED && band == 15, "no lock in band 15");
      mark = entered[PRESET];
      drift = -0.7;
      wait_state(FAIL, 2000);
      check(state == FAIL, "a step from LOST past band 15 does not fail");
      check(entered[PRESET] == mark, "a step from LOST past band 15 presets again");
      check(entered[FAIL] - entered[LOST] < 16 * 32, "a pinned band 15 in LOST waits for the backstop");
    end else if (name == "override_lost" || name == "override_lost_backstop") begin
      restart();
      repeat (4) @(posedge clk_ref);
      write(3'd0, 16'h0053);
      wait_state(LOCKED, 2000);
      check(state == LOCKED && band == 5, "no lock in the override band");
      mark = entered[PRESET];
      if (name == "override_lost")
        forced_high = 1'b1;
      else begin
        opened = 1'b1;
        offset = 0.985;
      end
      wait_state(LOST, 1000);
      check(state == LOST, "no LOST with the band overridden");
      wait_state(FAIL, 1000);
      check(state == FAIL, "LOST with the band overridden does not end in FAIL");
      check(entered[FAIL] - entered[LOST] == (name == "override_lost" ? 32 : 16 * 32),
            "FAIL from LOST with the band overridden away from its window");
      check(entered[PRESET] == mark, "a step from LOST with the band overridden");
      check(band == 5, "the override band was stepped");
    end else if (name == "override") begin
      restart();
      repeat (4) @(posedge clk_ref);
      write(3'd0, 16'h0063);
      wait_state(LOCKING, 1000);
      check(entered[LOCKING] - entered[SEARCH] <= 3, "override does not skip the search");
      check(band == 6, "override band not used");
      wait_state(LOCKED, 2000);
      check(state == LOCKED && band == 6, "no lock in the override band");
    end else if (name == "self_test") begin
      restart();
      wait_state(LOCKED, 3000);
      repeat (300) @(posedge clk_ref);
      write(3'd1, 16'd7);
      write(3'd2, 16'd127);
      write(3'd3, 16'd129);
      write(3'd0, 16'h0101);
      read(3'd0, value);
      check(value[8], "self-test start does not read back while pending");
      repeat (2 * 128 + 8) @(posedge clk_ref);
      read(3'd0, value);
      check(!value[8], "self-test start does not clear itself");
      read(3'd4, value);
      check(value[10] && value[11], "self-test at 128 +- 1 does not pass");
      read(3'd5, value);
      check(value >= 127 && value <= 129, "COUNT away from 128 in a 128-cycle window");
      $display("self_test_count = %0d", value);
      write(3'd3, 16'd100);
      write(3'd0, 16'h0101);
      repeat (2 * 128 + 8) @(posedge clk_ref);
      read(3'd4, value);
      check(value[10] && !value[11], "self-test above LIMIT_HI passes");
      write(3'd1, 16'd2);
      read(3'd1, value);
      check(value == 5, "WINDOW below 5 not held to 5");
      write(3'd1, 16'd15);
      read(3'd1, value);
      check(value == 10, "WINDOW above 10 not held to 10");
    end else begin
      $display("unknown case %s", name);
      failures++;
    end

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
