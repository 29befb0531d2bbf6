// Model driven with RF and no parameter file

`timescale 1ns / 1ps

module model_rf_without_params_tb;

  real        rf_dbm = -200.0;
  real        offset_mv = 0.0;
  logic [6:0] trim = 7'd64;
  logic       half = 1'b0;
  logic       short = 1'b0;
  logic       clkc = 1'b0;
  logic       cmp;
  real        vout;

  pld_model model (.*);

  initial begin
    // Read vout with no signal, then apply one
    #10;
    $display("vout without parameters: %g", vout);
    rf_dbm = -30.0;
    #10;
    $display("model kept running with RF and no parameters");
    $finish;
  end

endmodule
