`timescale 1ns/1ps

module reset_missing_tb;

  initial begin
    $display("checks = 0");
    $finish;
  end

endmodule
