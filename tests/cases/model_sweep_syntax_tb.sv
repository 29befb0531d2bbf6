// Sweep that does not compile

module pld_model_sweep_tb;
  pld_model model ()
endmodule
