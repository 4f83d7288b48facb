// Self-checking testbench of the Legramp controller.
`timescale 1ns / 1ps

module tb_legramp_ctrl;

  localparam realtime ClockPeriod = 50ns;
  localparam realtime StepTime = 200ns;
  localparam int WindowSteps = 16;
  localparam int FullSteps = 256;
  localparam int AutozeroEdges = 16;
  localparam int SettleClocks = 5;
  localparam realtime SettleTime = SettleClocks * ClockPeriod;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic [8:0] steps = 9'(WindowSteps);
  logic       test_mode = 1'b0;
  logic       test_decision = 1'b0;
  logic       decision = 1'b0;
  logic       scan_clk = 1'b0;
  logic       scan_en = 1'b0;
  logic       scan_in = 1'b0;
  logic [7:0] gray;

  logic       az, smp, cmp, ramp_en, test, ramp_start, overrange, done, scan_out;
  logic [7:0] code;

  logic [7:0] start_code = 8'd40;
  logic [7:0] count;
  logic [1:0] step_clocks;
  logic       gray_unknown = 1'b0;  // drives x on gray while in reset

  int passed = 0;
  int failed = 0;
  int unknown_outputs = 0;

  event compare_started;

  legramp_ctrl #(.SettleClocks(SettleClocks)) dut (.*);

  always #(ClockPeriod / 2) clk = ~clk;

  // BENCH GRAY COUNTER
  // The count moves 2 ns after the edge, as the bench counter does on the chip.
  always @(posedge clk) begin
    if (!ramp_start) begin
      step_clocks <= '0;
      count <= #2 start_code;
    end else begin
      step_clocks <= step_clocks + 2'd1;
      if (step_clocks == 2'd3)
        count <= #2 count + 8'd1;
    end
  end

  assign gray = gray_unknown ? 8'bx : count ^ (count >> 1);

  // UNKNOWN OUTPUT WATCH
  // The outputs are watched through one wire, because Icarus 13 found an inline concatenation of
  // them unknown at edges where each part was known.
  logic [16:0] watched;
  assign watched = {az, smp, cmp, ramp_en, test, ramp_start, code, overrange, done, scan_out};
  always @(posedge clk) begin
    if (rst_n) begin
      #1;
      if ($isunknown(watched)) begin
        if (unknown_outputs == 0)
          $display("first unknown output at %0t: %b", $time,
                   {az, smp, cmp, ramp_en, test, ramp_start, code, overrange, done, scan_out});
        unknown_outputs++;
      end
    end
  end

  // CHECK HELPERS
  task automatic check(input string name, input logic condition);
    if (condition === 1'b1) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL %s at %0t", name, $time);
    end
  endtask

  task automatic check_code(input string name, input logic [7:0] expected_code,
                            input logic expected_overrange);
    if (code === expected_code && overrange === expected_overrange) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL %s: code %0d overrange %b, expected %0d and %b", name, code, overrange,
               expected_code, expected_overrange);
    end
  endtask

  // Walks one conversion edge by edge, from the edge where az rises to the edge where cmp
  // falls, and compares every registered output with the sequence.
  task automatic walk_conversion(input string name, input int steps_value);
    int compare_start;
    int ramp_start_edge;
    int window_end;
    int mismatches;
    logic [5:0] expected;

    compare_start = AutozeroEdges + 2;
    ramp_start_edge = compare_start + SettleClocks;
    window_end = ramp_start_edge + 4 * steps_value + 2;
    mismatches = 0;

    for (int rel = 0; rel <= window_end + 1; rel++) begin
      @(posedge clk);
      if (rel == compare_start)
        ->compare_started;
      #1;
      expected[5] = rel < AutozeroEdges;
      expected[4] = rel < AutozeroEdges + 1;
      expected[3] = rel >= compare_start && rel <= window_end;
      expected[2] = expected[3];
      expected[1] = rel >= ramp_start_edge && rel <= window_end;
      expected[0] = rel >= window_end;
      if ({az, smp, cmp, ramp_en, ramp_start, done} !== expected || test !== 1'b0) begin
        if (mismatches == 0)
          $display("FAIL %s: edge %0d after az rise, az smp cmp ramp_en ramp_start done = %b, expected %b",
                   name, rel, {az, smp, cmp, ramp_en, ramp_start, done}, expected);
        mismatches++;
      end
    end
    check({name, " phase sequence"}, mismatches == 0);
  endtask

  // DECISION PULSES
  // Pulses are timed from ramp start and replayed once per conversion from compare start.
  realtime pulse_rise [4];
  realtime pulse_fall [4];
  int pulses = 0;

  task automatic add_pulse(input realtime rise, input realtime fall);
    pulse_rise[pulses] = rise + SettleTime;
    pulse_fall[pulses] = fall + SettleTime;
    pulses++;
  endtask

  always @(compare_started) begin
    realtime now;
    now = 0;
    for (int i = 0; i < pulses; i++) begin
      #(pulse_rise[i] - now);
      decision = 1'b1;
      #(pulse_fall[i] - pulse_rise[i]);
      decision = 1'b0;
      now = pulse_fall[i];
    end
    pulses = 0;
  end

  // STIMULUS
  initial begin
    // reset with unknown inputs
    decision = 1'bx;
    gray_unknown = 1'b1;
    repeat (4) @(posedge clk);
    #1;
    check("outputs low in reset", {az, smp, cmp, ramp_en, test, ramp_start, code, overrange, done, scan_out} === '0);
    decision = 1'b0;
    gray_unknown = 1'b0;
    start = 1'b1;

    // release between edges, az must rise at the first edge
    #(ClockPeriod / 2 - 1ns);
    rst_n = 1'b1;

    // capture at step 6, blanking glitch over the first sample, later fall and rise
    add_pulse(10ns, 60ns);
    add_pulse(6 * StepTime + 120ns, 9 * StepTime + 30ns);
    add_pulse(12 * StepTime + 50ns, WindowSteps * StepTime + 140ns);
    walk_conversion("first conversion", WindowSteps);
    check_code("capture at step 6 with blanking glitch", 8'd46, 1'b0);

    // start still high, so the next conversion follows at once
    walk_conversion("back to back conversion", WindowSteps);
    check_code("overrange in window", 8'd55, 1'b1);

    // idle with done and code held
    start = 1'b0;
    repeat (6) begin
      @(posedge clk);
      #1;
    end
    check("idle holds done and code", done === 1'b1 && code === 8'd55 && az === 1'b0 && cmp === 1'b0);

    // decision already high when blanking ends
    start_code = 8'd100;
    decision = 1'b1;
    #(ClockPeriod / 2);
    start = 1'b1;
    add_pulse(0ns, WindowSteps * StepTime + 140ns);
    walk_conversion("level capture", WindowSteps);
    check_code("decision high through blanking captures step 0", 8'd100, 1'b0);

    // a kick at compare start that is over before the ramp starts, then one that lasts to the
    // blanked edge
    add_pulse(-SettleTime + 10ns, -20ns);
    walk_conversion("kick over the settle interval", WindowSteps);
    check_code("kick over the settle interval", 8'd115, 1'b1);

    add_pulse(-SettleTime + 10ns, 40ns);
    walk_conversion("kick to the blanked edge", WindowSteps);
    check_code("kick lasting to the blanked edge", 8'd115, 1'b1);

    // a pulse between two edges closes the latch
    add_pulse(6 * StepTime + 110ns, 6 * StepTime + 130ns);
    walk_conversion("pulse between edges", WindowSteps);
    check_code("pulse between two edges", 8'd106, 1'b0);

    // late in a step and just after the step boundary
    add_pulse(3 * StepTime + 190ns, WindowSteps * StepTime + 140ns);
    walk_conversion("late in step", WindowSteps);
    check_code("decision 190 ns into step 3", 8'd103, 1'b0);

    // the pairing lead: a sample is paired with the count one clock before it
    add_pulse(4 * StepTime + 10ns, WindowSteps * StepTime + 140ns);
    walk_conversion("early in step", WindowSteps);
    check_code("decision 10 ns into step 4", 8'd103, 1'b0);

    add_pulse(4 * StepTime + 60ns, WindowSteps * StepTime + 140ns);
    walk_conversion("one clock into step", WindowSteps);
    check_code("decision 60 ns into step 4", 8'd104, 1'b0);

    add_pulse(15 * StepTime + 190ns, WindowSteps * StepTime + 140ns);
    walk_conversion("last step", WindowSteps);
    check_code("decision late in the last step", 8'd115, 1'b0);

    // full ramp
    start_code = 8'd0;
    steps = 9'(FullSteps);
    add_pulse(200 * StepTime + 100ns, FullSteps * StepTime + 140ns);
    walk_conversion("full ramp", FullSteps);
    check_code("full ramp capture at step 200", 8'd200, 1'b0);

    walk_conversion("full ramp overrange", FullSteps);
    check_code("full ramp overrange", 8'd255, 1'b1);

    // test select follows the synchronised test_mode three edges later while idle
    start = 1'b0;
    @(posedge clk);
    #1;
    test_mode = 1'b1;
    repeat (2) @(posedge clk);
    #1;
    check("test still low two edges after test_mode", test === 1'b0);
    @(posedge clk);
    #1;
    check("test follows test_mode", test === 1'b1);
    test_mode = 1'b0;
    repeat (3) @(posedge clk);
    #1;
    check("test low with test_mode low", test === 1'b0);

    // reset in the middle of a compare phase
    start = 1'b1;
    steps = 9'(WindowSteps);
    repeat (AutozeroEdges + 10) @(posedge clk);
    #10;
    check("compare phase running before reset", cmp === 1'b1);
    rst_n = 1'b0;
    #1;
    check("outputs low at once on reset", {az, smp, cmp, ramp_en, test, ramp_start, code, overrange, done, scan_out} === '0);
    #(ClockPeriod * 2);
    rst_n = 1'b1;
    repeat (3) @(posedge clk);
    #1;
    check("az rises again after reset", az === 1'b1);

    check("no unknown output after reset", unknown_outputs == 0);
    $display("unknown outputs after reset: %0d", unknown_outputs);
    $display("%0d passed, %0d failed", passed, failed);
    $finish(0);
  end

  // WATCHDOG
  initial begin
    #2ms;
    $fatal(1, "watchdog expired at %0t", $time);
  end

endmodule
