// Calibration testbench around the model

`timescale 1ns / 1ps

module pld_logic_tb;

  localparam real ClockPeriod = 50.0;
  localparam int DoneEdge = 13;
  localparam real LsbMv = 0.15625;
  localparam real Margin = 0.01;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  real        rf_dbm = -200.0;
  real        offset_mv = 0.0;
  logic       cmp;
  logic [6:0] trim;
  logic       half;
  logic       short;
  logic       clkc;
  logic       done;
  real        vout;

  int failures = 0;
  int checks = 0;
  int edges_since_release = 0;
  int done_edge = 0;

  pld_sar sar (.*);
  pld_model model (.*);

  always #(ClockPeriod / 2.0) clk = ~clk;

  // Note the clock edge that raises DONE
  always @(posedge clk) begin
    if (rst_n) begin
      edges_since_release++;
      #1;
      if (done === 1'b1 && done_edge == 0) done_edge = edges_since_release;
    end
  end

  task automatic check(input bit condition, input string message);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL %0.1f ns: %s", $realtime, message);
    end
  endtask

  // Find the nearest code by trying every code
  // An offset exactly on a boundary goes to the lower code, as the latch decides v_dc > 0 strictly.
  function automatic int nearest_code(input real offset_lsb);
    int  best = 0;
    real best_error;
    best_error = (offset_lsb + 64.0) < 0.0 ? -(offset_lsb + 64.0) : offset_lsb + 64.0;
    for (int code = 1; code < 128; code++) begin
      real error = offset_lsb - (code - 64.0);
      if (error < 0.0) error = -error;
      if (error < best_error) begin
        best = code;
        best_error = error;
      end
    end
    return best;
  endfunction

  // Calibrate one untrimmed offset and check timing, code and residual
  task automatic calibrate(input real offset_lsb, input string label);
    int  expected;
    real residual_lsb;
    bit  within_span;

    offset_mv = offset_lsb * LsbMv;
    expected = nearest_code(offset_lsb);
    within_span = offset_lsb > -64.5 && offset_lsb < 63.5;

    // Pulse reset and release it away from a clock edge
    @(posedge clk);
    #(ClockPeriod * 0.1);
    rst_n = 1'b0;
    #(ClockPeriod * 1.5);
    @(posedge clk);
    #(ClockPeriod * 0.3);
    edges_since_release = 0;
    done_edge = 0;
    rst_n = 1'b1;

    // Run to DONE and a little beyond
    repeat (DoneEdge + 2) @(posedge clk);
    #2;

    residual_lsb = offset_lsb - (real'(trim) - 64.0);
    check(done === 1'b1, $sformatf("%s: offset %0.3f LSB, DONE not high", label, offset_lsb));
    check(done_edge == DoneEdge, $sformatf("%s: offset %0.3f LSB, DONE rose on edge %0d, not %0d",
                                           label, offset_lsb, done_edge, DoneEdge));
    check(trim === 7'(expected), $sformatf("%s: offset %0.3f LSB gave code %0d, nearest is %0d",
                                           label, offset_lsb, trim, expected));
    check(half === 1'b0 && short === 1'b0 && clkc === 1'b0,
          $sformatf("%s: half=%b short=%b clkc=%b after DONE", label, half, short, clkc));
    if (within_span)
      check(residual_lsb <= 0.5 && residual_lsb >= -0.5,
            $sformatf("%s: offset %0.3f LSB left %0.3f LSB (%0.4f mV)", label, offset_lsb, residual_lsb,
                      residual_lsb * LsbMv));
    $display("%-12s offset %8.3f LSB %8.4f mV: code %3d, nearest %3d, residual %6.3f LSB, DONE on edge %0d",
             label, offset_lsb, offset_mv, trim, expected, residual_lsb, done_edge);
  endtask

  real spread[$] = '{0.3, -0.3, 7.2, -12.7, 25.4, -33.3, 47.6, -58.1, 63.2, -63.8};

  initial begin
    real boundary;

    // Offsets of both signs across the span
    foreach (spread[i]) calibrate(spread[i], "span");

    // MSB carry, where code 63 meets 64
    calibrate(-0.5 - Margin, "carry");
    calibrate(-0.5 + Margin, "carry");

    // Boundaries where bit K is the highest bit to change, above and below mid-code
    for (int bit_index = 0; bit_index < 6; bit_index++) begin
      boundary = (1 << bit_index) - 0.5;
      calibrate(boundary - Margin, $sformatf("bit %0d up", bit_index));
      calibrate(boundary + Margin, $sformatf("bit %0d up", bit_index));
      boundary = -(1 << bit_index) - 0.5;
      calibrate(boundary - Margin, $sformatf("bit %0d down", bit_index));
      calibrate(boundary + Margin, $sformatf("bit %0d down", bit_index));
    end

    // Ends of the span and beyond
    calibrate(-64.5 + Margin, "bottom");
    calibrate(-64.5 - Margin, "below");
    calibrate(-80.0, "below");
    calibrate(63.5 - Margin, "top");
    calibrate(63.5 + Margin, "above");
    calibrate(80.0, "above");

    $display("%0d checks", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
