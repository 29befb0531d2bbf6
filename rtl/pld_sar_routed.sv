// Routed SAR controller in the RTL's port order

`timescale 1ns / 1ps

module pld_sar_routed (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       cmp,
    output wire [6:0] trim,
    output wire       half,
    output wire       short,
    output wire       clkc,
    output wire       done
);

  // Connect the routed netlist by name
  // OpenROAD writes the ports in its own order, and d_cosim connects them by position, so the co-simulation
  // must compile this wrapper as its top.
  pld_sar routed (
      .clk  (clk),
      .rst_n(rst_n),
      .cmp  (cmp),
      .trim (trim),
      .half (half),
      .short(short),
      .clkc (clkc),
      .done (done)
  );

endmodule
