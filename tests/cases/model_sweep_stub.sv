// Model stand-in for the sweep reader tests

module pld_model;
endmodule
