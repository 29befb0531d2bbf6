// SAR controller reset test

`timescale 1ns / 1ps

`ifndef DUT
`define DUT pld_sar
`endif

module pld_sar_reset_tb;

  localparam real ClockPeriod = 50.0;
  localparam int DoneEdge = 13;
  localparam int Units = 3;
  localparam int LastResetCycle = 15;
  localparam int PrintedFailures = 100;
  localparam real CommonStart = 300.0;

  // Start unit 0 in reset, unit 1 with reset unknown and unit 2 with it high
  // The initialisers give unit 0 no reset edge at time zero. Units 1 and 2 see
  // reset fall at 60 ns and 135 ns, away from clock edges.
  logic       rst_n[Units] = '{1'b0, 1'bx, 1'b1};
  real        power_up_fall[Units] = '{0.0, 60.0, 135.0};

  logic       clk = 1'b0;
  bit         common = 1'b0;
  logic       cmp[Units];
  logic [6:0] trim[Units];
  logic       half[Units];
  logic       short[Units];
  logic       clkc[Units];
  logic       done[Units];

  int  failures = 0;
  int  unknown_outputs = 0;
  int  printed = 0;
  bit  watch[Units];
  bit  in_reset[Units];
  int  edges_since_release = 0;
  int  done_edge[Units];

  // Untrimmed offset of each unit's comparator, in LSB
  real offset_lsb[Units] = '{17.3, -40.6, 3.8};

  always #(ClockPeriod / 2.0) clk = ~clk;

  task automatic fail(input string message);
    failures++;
    if (printed < PrintedFailures) $display("FAIL %0.1f ns: %s", $realtime, message);
    else if (printed == PrintedFailures) $display("further FAIL lines are not printed");
    printed++;
  endtask

  for (genvar unit = 0; unit < Units; unit++) begin : units

    `DUT dut (
        .clk  (clk),
        .rst_n(rst_n[unit]),
        .cmp  (cmp[unit]),
        .trim (trim[unit]),
        .half (half[unit]),
        .short(short[unit]),
        .clkc (clkc[unit]),
        .done (done[unit])
    );

    // Model the trim DAC and the latch
    // An unknown trim gives a known decision here, so that an unknown output is counted where it starts.
    initial cmp[unit] = 1'b0;
    always @(posedge clkc[unit])
      cmp[unit] <= #1 (^{trim[unit], half[unit]} === 1'bx) ? 1'b0 :
          (offset_lsb[unit] - (real'(trim[unit]) - 64.0) + (half[unit] ? 0.5 : 0.0) > 0.0);

    // Watch from the first reset, and note when reset is asserted
    // The reset levels are checked from 2 ns after assertion, so that a gate-level netlist may settle.
    initial begin
      watch[unit] = 1'b0;
      in_reset[unit] = 1'b0;
      done_edge[unit] = 0;
      #(power_up_fall[unit]);
      rst_n[unit] = 1'b0;
      forever begin
        if (rst_n[unit] !== 1'b0) @(negedge rst_n[unit]);
        #2;
        watch[unit] = 1'b1;
        in_reset[unit] = 1'b1;
        check_unit(unit, "2 ns after assertion");
        @(posedge rst_n[unit]);
        in_reset[unit] = 1'b0;
      end
    end

    // Check every output change after 1 ps, and every clock edge as it comes
    always @(trim[unit], half[unit], short[unit], clkc[unit], done[unit]) begin
      #0.001;
      if (watch[unit]) check_unit(unit, "output change");
    end
    always @(clk)
      if (watch[unit]) check_unit(unit, clk ? "rising clock" : "falling clock");

    // Note the clock edge that raises DONE
    always @(posedge clk) begin
      #10;
      if (common && rst_n[unit] === 1'b1 && done[unit] === 1'b1 && done_edge[unit] == 0)
        done_edge[unit] = edges_since_release;
    end

  end

  // Check one unit's outputs for unknowns, and for the reset levels while in reset
  task automatic check_unit(input int unit, input string when_text);
    if (^{trim[unit], half[unit], short[unit], clkc[unit], done[unit]} === 1'bx) begin
      unknown_outputs++;
      fail($sformatf("unit %0d, %s: unknown output trim=%b half=%b short=%b clkc=%b done=%b", unit, when_text,
                     trim[unit], half[unit], short[unit], clkc[unit], done[unit]));
    end else if (in_reset[unit] &&
                 !(trim[unit] === 7'd64 && half[unit] === 1'b1 && short[unit] === 1'b1 &&
                   done[unit] === 1'b0 && clkc[unit] === 1'b0)) begin
      fail($sformatf("unit %0d, %s: reset levels lost, trim=%0d half=%b short=%b clkc=%b done=%b", unit, when_text,
                     trim[unit], half[unit], short[unit], clkc[unit], done[unit]));
    end
  endtask

  // Count rising edges after each release
  always @(posedge clk) edges_since_release++;

  task automatic drive_reset(input logic level);
    foreach (rst_n[unit]) rst_n[unit] = level;
  endtask

  // Release reset 0.3 of a period after a rising edge
  task automatic release_reset();
    @(posedge clk);
    #(ClockPeriod * 0.3);
    drive_reset(1'b1);
    edges_since_release = 0;
    foreach (done_edge[unit]) done_edge[unit] = 0;
  endtask

  // Check that every unit reached DONE on its edge with the nearest code
  task automatic check_search(input string when_text);
    int expected;
    for (int unit = 0; unit < Units; unit++) begin
      expected = $rtoi($floor(offset_lsb[unit] + 64.5));
      if (done[unit] !== 1'b1 || done_edge[unit] != DoneEdge)
        fail($sformatf("unit %0d, %s: done=%b, rose on edge %0d, not %0d", unit, when_text, done[unit],
                       done_edge[unit], DoneEdge));
      if (trim[unit] !== 7'(expected))
        fail($sformatf("unit %0d, %s: code %0d, nearest is %0d", unit, when_text, trim[unit], expected));
    end
  endtask

  initial begin
    // Power up each unit its own way, then drive all three together
    #(CommonStart);
    common = 1'b1;
    $display("power-up: units released at %0.1f ns", CommonStart);
    release_reset();
    repeat (DoneEdge + 2) @(posedge clk);
    check_search("first search");

    // Assert reset in each cycle of a search, with the clock high and then low
    // Cycle 0 is the part cycle from release to the first rising edge.
    for (int late = 0; late < 2; late++) begin
      for (int cycle = 0; cycle <= LastResetCycle; cycle++) begin
        release_reset();
        if (cycle == 0) begin
          #(ClockPeriod * (late ? 0.5 : 0.1));
        end else begin
          repeat (cycle) @(posedge clk);
          #(ClockPeriod * (late ? 0.7 : 0.3));
        end
        drive_reset(1'b0);
        #(ClockPeriod * 2.2);
      end
      if (late) $display("reset asserted in cycles 0 to %0d with the clock low", LastResetCycle);
      else $display("reset asserted in cycles 0 to %0d with the clock high", LastResetCycle);
    end

    // Run a whole search after the last release
    release_reset();
    repeat (DoneEdge + 2) @(posedge clk);
    check_search("last search");
    $display("last search: codes %0d %0d %0d", trim[0], trim[1], trim[2]);

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
