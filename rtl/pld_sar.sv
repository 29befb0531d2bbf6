// Offset calibration SAR controller

`timescale 1ns / 1ps

module pld_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic [6:0] trim,
    output logic       half,
    output logic       short,
    output logic       clkc,
    output logic       done
);

  localparam logic [3:0] SettleCycles = 4'd3;
  localparam logic [3:0] LastStep = SettleCycles + 4'd7;

  logic       sync_first;
  logic       sync_reset_n;
  logic [3:0] step;
  logic [6:0] code;
  logic       finished;

  // Synchronise reset release
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sync_first   <= 1'b0;
      sync_reset_n <= 1'b0;
    end else begin
      sync_first   <= 1'b1;
      sync_reset_n <= sync_first;
    end
  end

  // Settle, then decide one bit a cycle from the MSB down
  always_ff @(posedge clk or negedge sync_reset_n) begin
    if (!sync_reset_n) begin
      step     <= 4'd0;
      code     <= 7'd64;
      finished <= 1'b0;
    end else if (!finished) begin
      step <= step + 4'd1;
      if (step >= SettleCycles && step < LastStep) begin
        code[LastStep - 4'd1 - step] <= cmp;
        if (step < LastStep - 4'd1)
          code[LastStep - 4'd2 - step] <= 1'b1;
      end
      if (step == LastStep)
        finished <= 1'b1;
    end
  end

  // Force the reset levels from rst_n itself
  // A reset that is low from time zero gives the flops no edge, so the outputs are gated by rst_n to be defined before the first clock.
  assign trim  = rst_n ? code : 7'd64;
  assign done  = rst_n & finished;
  assign short = ~done;
  assign half  = ~done;

  // Clock the latch only while searching
  // The latch stays quiet in reset and once done. sync_reset_n and finished change just after a rising clk edge, while ~clk is already low, so clkc cannot glitch.
  assign clkc = ~clk & rst_n & sync_reset_n & ~finished;

endmodule
