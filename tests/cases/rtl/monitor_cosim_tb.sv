`timescale 1ns/1ps

module monitor_cosim_tb;

  localparam real REF_NS = 32.0;
  localparam real FIRST_NS = 10.0;

  logic clk_ref = 1'b0;
  logic rst_n = 1'b0;
  logic fb = 1'b0;
  logic count_valid;
  logic out_of_limits;

  monitor_cosim dut (.*);

  real offset;
  int  missing;
  int  cycles;

  initial begin
    if (!$value$plusargs("offset=%f", offset)) offset = 0.05;
    if (!$value$plusargs("missing=%d", missing)) missing = -1;
    if (!$value$plusargs("cycles=%d", cycles)) cycles = 104;
  end

  // rising reference edges at FIRST_NS + k REF_NS, rst_n released 1 ns before edge 3
  initial begin
    #(FIRST_NS);
    forever begin
      clk_ref = 1'b1;
      #(REF_NS / 2) clk_ref = 1'b0;
      #(REF_NS / 2);
    end
  end

  initial #(FIRST_NS + 3 * REF_NS - 1.0) rst_n = 1'b1;

  // an fb pulse of 8 ns offset from each reference edge, but for edge `missing`
  initial begin
    for (int k = 0; k < cycles; k++) begin
      #(FIRST_NS + k * REF_NS + offset - $realtime);
      fb = k != missing;
      #8 fb = 1'b0;
    end
  end

  initial #(FIRST_NS + cycles * REF_NS - 1.0) $finish;

endmodule
