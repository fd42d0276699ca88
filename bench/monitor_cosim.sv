`timescale 1ns/1ps

module monitor_cosim (
  input  logic clk_ref,
  input  logic rst_n,
  input  logic fb,
  output logic count_valid,
  output logic out_of_limits
);

  logic [11:0] count;

  freq_monitor monitor (
    .clk_ref       (clk_ref),
    .rst_n         (rst_n),
    .fb            (fb),
    .restart       (1'b0),
    .window_log2   (4'd5),
    .limit_lo      (12'd31),
    .limit_hi      (12'd33),
    .count         (count),
    .count_valid   (count_valid),
    .out_of_limits (out_of_limits),
    .fb_count      ()
  );

  // printed at the edge after count_valid rises, for the loop bench to read from the ngspice log
  always @(posedge clk_ref)
    if (count_valid)
      $display("freq_monitor window %0.3f ns count %0d", $realtime, count);

endmodule
