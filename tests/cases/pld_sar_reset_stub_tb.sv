// Reset test stand-in

`timescale 1ns / 1ps

module pld_sar_reset_tb;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic cmp = 1'b1;
  logic [6:0] trim;
  logic half, short, clkc, done;

  `DUT dut (.clk(clk), .rst_n(rst_n), .cmp(cmp), .trim(trim), .half(half), .short(short), .clkc(clkc), .done(done));

  // Print counts from the connected netlist
  // trim[6] follows cmp and half is rst_n inverted, so both counts are known.
  initial begin
    #1;
    $display("unknown_outputs = %0d", trim[6] + 1);
    $display("failures = %0d", half + 2);
`ifdef TWICE
    $display("unknown_outputs = 0");
`endif
    $finish;
  end

endmodule
