`timescale 1ns/1ps

module latch (
  input  logic gate,
  input  logic d,
  output logic q
);

  always_latch
    if (gate)
      q = d;

endmodule
