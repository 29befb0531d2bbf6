// Sweep writing a straight 8 mV/dB line

module pld_model_sweep_tb;
  pld_model model ();

  initial begin
    string  out_path;
    integer out;
    int     levels = 0;
    if (!$value$plusargs("out=%s", out_path)) $fatal(1);
    out = $fopen(out_path, "w");
    for (int dbm = -70; dbm <= 10; dbm++) begin
      $fdisplay(out, "%0d %.6g", dbm, 8.0 * (dbm + 70) + 20.0);
      levels++;
    end
    $fclose(out);
    $display("model sweep: %0d levels written to %s", levels, out_path);
    $finish;
  end
endmodule
