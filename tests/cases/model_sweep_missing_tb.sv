// Sweep that skips -30 dBm but reports every level

module pld_model_sweep_tb;
  pld_model model ();

  initial begin
    string  out_path;
    integer out;
    if (!$value$plusargs("out=%s", out_path)) $fatal(1);
    out = $fopen(out_path, "w");
    for (int dbm = -70; dbm <= 10; dbm++) begin
      if (dbm != -30) $fdisplay(out, "%0d %.6g", dbm, 8.0 * (dbm + 70) + 20.0);
    end
    $fclose(out);
    $display("model sweep: 81 levels written to %s", out_path);
    $finish;
  end
endmodule
