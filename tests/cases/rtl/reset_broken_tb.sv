`timescale 1ns/1ps

module reset_broken_tb;

  initial begin
    $display("unknown_outputs = %0d", 0)
    $finish;
  end

endmodule
