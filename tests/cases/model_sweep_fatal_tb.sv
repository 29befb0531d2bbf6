// Sweep that stops on a parameter error

module pld_model_sweep_tb;
  pld_model model ();

  initial begin
    $display("pld_model: error: rect3 does not rise");
    $fatal(1);
  end
endmodule
