`timescale 1ns/1ps

module pll_ctrl_reset_tb;

  localparam real REF_NS = 32.0;

  logic        clk_ref = 1'b0;
  logic        rst_n;
  logic        fb = 1'b0;
  logic        low = 1'b0;
  logic        high = 1'b0;
  logic        bias_en;
  logic        preset;
  logic        cp_en;
  logic [3:0]  band;
  logic        lock;
  logic        lol;
  logic [2:0]  reg_addr = 3'd0;
  logic [15:0] reg_wdata = '0;
  logic        reg_we = 1'b0;
  logic [15:0] reg_rdata;

  bit fb_running = 1'b0;
  int unknown = 0;
  int checks = 0;

  pll_ctrl dut (.*);

  always #(REF_NS / 2) clk_ref = !clk_ref;

  // fb near 1.01 of the reference, unrelated in phase
  always
    if (fb_running) begin
      #(REF_NS / 2 / 1.01) fb = !fb;
    end else begin
      fb = 1'b0;
      #1;
    end

  function automatic int unknown_bits(input logic [15:0] value);
    int total = 0;
    for (int i = 0; i < 16; i++)
      if ($isunknown(value[i]))
        total++;
    return total;
  endfunction

  // every output, and the read data at every address
  task automatic check();
    logic [2:0] address;
    address = reg_addr;
    unknown += unknown_bits({bias_en, preset, cp_en, band, lock, lol});
    for (int a = 0; a < 8; a++) begin
      reg_addr = a[2:0];
      #0.01;
      unknown += unknown_bits(reg_rdata);
    end
    reg_addr = address;
    checks++;
  endtask

  task automatic check_cycles(input int cycles, input int every);
    for (int i = 0; i < cycles; i++) begin
      @(negedge clk_ref);
      if (i % every == 0)
        check();
    end
  endtask

  initial begin
    // fb idle from power-up: the fb domain leaves reset only on fb edges
    #1 rst_n = 1'b0;
    #1 check();
    check_cycles(8, 1);
    @(negedge clk_ref) rst_n = 1'b1;
    check_cycles(64, 1);
    check_cycles(2400, 16);

    // fb toggling, reset asserted between clock edges
    fb_running = 1'b1;
    #(REF_NS / 4) rst_n = 1'b0;
    #1 check();
    check_cycles(8, 1);
    @(negedge clk_ref) rst_n = 1'b1;
    check_cycles(64, 1);
    check_cycles(1200, 16);

    // fb stops in the middle of the sequence, and vctrl runs to a rail
    fb_running = 1'b0;
    check_cycles(600, 16);
    low = 1'b1;
    check_cycles(600, 16);

    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
