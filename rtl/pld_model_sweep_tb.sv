// Model power sweep

`timescale 1ns / 1ps

module pld_model_sweep_tb;

  localparam int FirstDbm = -70;
  localparam int LastDbm = 10;
  localparam real HoldTaus = 10.0;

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
    string  params_path;
    string  out_path;
    integer out;
    int     levels;

    // Check the arguments before the model needs them
    if (!$value$plusargs("params=%s", params_path)) begin
      $display("model sweep: error: no +params=PATH");
      $fatal(1);
    end
    if (!$value$plusargs("out=%s", out_path)) begin
      $display("model sweep: error: no +out=PATH");
      $fatal(1);
    end
    out = $fopen(out_path, "w");
    if (out == 0) begin
      $display("model sweep: error: cannot write %s", out_path);
      $fatal(1);
    end

    // Carry the residual offset with the trim at mid-code
    wait (model.loaded);
    offset_mv = model.offset_uv / 1000.0;
    $display("model sweep: corner %s, %0d to %0d dBm, %g ns a level", model.corner, FirstDbm, LastDbm,
             HoldTaus * model.filter_tau_ns);

    // Step the power and write the settled output
    levels = 0;
    for (int dbm = FirstDbm; dbm <= LastDbm; dbm++) begin
      rf_dbm = dbm;
      #(HoldTaus * model.filter_tau_ns);
      $fdisplay(out, "%0d %.6g", dbm, vout * 1000.0);
      levels++;
    end
    $fclose(out);
    $display("model sweep: %0d levels written to %s", levels, out_path);
    $finish;
  end

endmodule
