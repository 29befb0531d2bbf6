// SAR controller testbench

`timescale 1ns / 1ps

module pld_sar_tb;

  localparam real ClockPeriod = 50.0;
  localparam int DoneEdge = 13;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       cmp = 1'b0;
  logic [6:0] trim;
  logic       half;
  logic       short;
  logic       clkc;
  logic       done;

  int  failures = 0;
  int  unknown_outputs = 0;
  real offset_lsb = 0.0;
  bit  watch_unknown = 1'b0;
  int  edges_since_release = 0;
  int  done_edge = 0;

  pld_sar dut (.*);

  always #(ClockPeriod / 2.0) clk = ~clk;

  // Model the trim DAC and the latch
  // A higher code lowers the stage output, and half raises it by half an LSB.
  function automatic real residual(input logic [6:0] code, input logic half_on);
    return offset_lsb - (real'(code) - 64.0) + (half_on ? 0.5 : 0.0);
  endfunction

  always @(posedge clkc) cmp <= #1 (residual(trim, half) > 0.0);

  // Count edges after release and note the one that raises done
  always @(posedge clk) begin
    if (rst_n) begin
      edges_since_release++;
      #1;
      if (done && done_edge == 0) done_edge = edges_since_release;
    end
  end

  // Flag unknown outputs after the first reset
  // Reduce by XOR, since $isunknown of a concatenation reads true in Icarus 13.
  always @(trim, half, short, clkc, done, clk) begin
    if (watch_unknown && (^{trim, half, short, clkc, done} === 1'bx)) begin
      unknown_outputs++;
      failures++;
      $display("FAIL %0.1f ns: unknown output trim=%b half=%b short=%b clkc=%b done=%b",
               $realtime, trim, half, short, clkc, done);
    end
  end

  // Check clkc against the clock
  // The latch is clocked from the second edge after release, once reset is synchronised, until done.
  always @(clk) begin
    #0.1;
    if (watch_unknown && clkc !== (~clk & rst_n & (edges_since_release >= 2) & ~done)) begin
      failures++;
      $display("FAIL %0.1f ns: clkc=%b with clk=%b done=%b", $realtime, clkc, clk, done);
    end
  end

  task automatic check(input bit condition, input string message);
    if (!condition) begin
      failures++;
      $display("FAIL %0.1f ns: %s", $realtime, message);
    end
  endtask

  task automatic check_reset_state(input string when_text);
    check(trim === 7'd64 && half === 1'b1 && short === 1'b1 && done === 1'b0,
          $sformatf("%s: trim=%0d half=%b short=%b done=%b", when_text, trim, half, short, done));
  endtask

  function automatic int nearest_code(input real offset);
    int code;
    code = $rtoi($floor(offset + 64.5));
    if (code < 0) code = 0;
    if (code > 127) code = 127;
    return code;
  endfunction

  // Release reset away from a clock edge
  task automatic release_reset();
    @(posedge clk);
    #(ClockPeriod * 0.3);
    edges_since_release = 0;
    done_edge = 0;
    rst_n = 1'b1;
  endtask

  task automatic assert_reset();
    #(ClockPeriod * 0.1);
    rst_n = 1'b0;
    #1;
    check_reset_state("reset asserted");
  endtask

  // Run one calibration and check code, timing and output levels
  task automatic calibrate(input real offset);
    int expected;
    offset_lsb = offset;
    expected = nearest_code(offset);
    release_reset();
    repeat (DoneEdge - 1) begin
      @(posedge clk);
      #2;
      check(half === 1'b1 && short === 1'b1 && done === 1'b0, "half, short or done left the search state early");
    end
    repeat (3) @(posedge clk);
    #2;
    check(done === 1'b1 && half === 1'b0 && short === 1'b0 && clkc === 1'b0, "done state not reached");
    check(done_edge == DoneEdge, $sformatf("done rose on edge %0d, not %0d", done_edge, DoneEdge));
    check(trim === 7'(expected), $sformatf("offset %0.2f LSB gave code %0d, nearest is %0d", offset, trim, expected));
    $display("offset %7.2f LSB: code %3d, nearest %3d, done on edge %0d", offset, trim, expected, done_edge);
    assert_reset();
  endtask

  real offsets[$] = '{0.0, 0.3, -0.3, 0.45, -0.45, 0.7, -0.7, 1.2, -1.6, 12.2, -25.6,
                      31.4, -40.3, 62.8, 63.3, -63.4, -64.3, 75.0, -80.0};

  initial begin
    // Hold reset from time zero
    #1;
    watch_unknown = 1'b1;
    check_reset_state("time zero");
    #(ClockPeriod * 2);

    // Sweep offsets through the whole range
    $display("sweeping %0d offsets", offsets.size());
    foreach (offsets[i]) calibrate(offsets[i]);

    // Restart from a reset in mid-search
    $display("reset in mid-search");
    offset_lsb = -9.3;
    release_reset();
    repeat (8) @(posedge clk);
    assert_reset();
    #(ClockPeriod * 1.7);
    check_reset_state("held in reset");
    calibrate(17.6);

    // Release once more after a reset shorter than a clock cycle
    $display("short reset pulse");
    release_reset();
    repeat (5) @(posedge clk);
    #(ClockPeriod * 0.2);
    rst_n = 1'b0;
    #5;
    check_reset_state("short reset pulse");
    rst_n = 1'b1;
    #1;
    rst_n = 1'b0;
    calibrate(-2.2);

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    if (failures != 0) $fatal(1, "pld_sar_tb failed");
    $finish;
  end

endmodule
