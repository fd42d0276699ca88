`timescale 1ns/1ps

module lock_detect (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        run,
  input  logic [11:0] fb_count,
  output logic        checked,
  output logic        full,
  output logic        near,
  output logic        far,
  output logic        slow,
  output logic        fast
);

  // window boundaries, newest in the low bits
  logic [79:0] history;
  logic [4:0]  phase;
  logic [2:0]  windows;
  logic [6:0]  recent;
  logic [9:0]  span;
  logic        boundary;

  assign boundary = run && phase == 5'd31;
  assign recent   = fb_count[6:0] - history[6:0];
  assign span     = fb_count[9:0] - history[79:70];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      history <= '0;
      phase   <= '0;
      windows <= '0;
      checked <= 1'b0;
      full    <= 1'b0;
      near    <= 1'b0;
      far     <= 1'b0;
      slow    <= 1'b0;
      fast    <= 1'b0;
    end else begin
      checked <= boundary;

      // idle while the loop is open, holding the start of the first window
      if (!run) begin
        phase         <= '0;
        windows       <= '0;
        history[9:0]  <= fb_count[9:0];
      end else begin
        phase <= phase + 5'd1;
        if (boundary) begin
          history <= {history[69:0], fb_count[9:0]};
          if (windows != 3'd7)
            windows <= windows + 3'd1;
          full <= windows == 3'd7;
          near <= span >= 10'd255 && span <= 10'd257;
          far  <= span <= 10'd253 || span >= 10'd259;
          slow <= recent < 7'd32;
          fast <= recent > 7'd32;
        end
      end
    end

endmodule
