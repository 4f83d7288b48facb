// Switching activity of one full-ramp conversion, written as a VCD for the flow's power report.
`timescale 1ns / 1ps

module tb_legramp_activity;

  localparam realtime ClockPeriod = 50ns;
  localparam realtime StepTime = 200ns;
  localparam int FullSteps = 256;
  localparam int SettleClocks = 5;
  localparam int DecisionStep = 128;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic [8:0] steps = 9'(FullSteps);
  logic       test_mode = 1'b0;
  logic       test_decision = 1'b0;
  logic       decision = 1'b0;
  logic       scan_clk = 1'b0;
  logic       scan_en = 1'b0;
  logic       scan_in = 1'b0;
  logic [7:0] gray;

  logic       az, smp, cmp, ramp_en, test, ramp_start, overrange, done, scan_out;
  logic [7:0] code;

  logic [7:0] count;
  logic [1:0] step_clocks;
  string      dump_file;

  legramp_ctrl #(.SettleClocks(SettleClocks)) dut (.*);

  always #(ClockPeriod / 2) clk = ~clk;

  // BENCH GRAY COUNTER
  always @(posedge clk) begin
    if (!ramp_start) begin
      step_clocks <= '0;
      count <= #2 8'd0;
    end else begin
      step_clocks <= step_clocks + 2'd1;
      if (step_clocks == 2'd3)
        count <= #2 count + 8'd1;
    end
  end

  assign gray = count ^ (count >> 1);

  // DECISION
  // out rises 120 ns into the middle step and stays high until cmp falls, as a column does.
  always @(posedge ramp_start) begin
    #(DecisionStep * StepTime + 120ns);
    decision = 1'b1;
  end

  always @(negedge cmp) decision = 1'b0;

  // STIMULUS
  // The dump covers one cycle exactly, from the edge at which az rises to the edge after cmp
  // falls, so that its averages are those of back-to-back conversions.
  initial begin
    if (!$value$plusargs("vcd=%s", dump_file))
      $fatal(1, "no +vcd=FILE given");
    repeat (3) @(posedge clk);
    #1 rst_n = 1'b1;
    start = 1'b1;
    @(posedge az);
    #1;
    $dumpfile(dump_file);
    $dumpvars(0, dut);
    @(negedge cmp);
    start = 1'b0;
    @(posedge clk);
    #1;
    // A wrong code is counted under the bench's own failure figure, so the logic row judges it
    // and a planted bug in the logic still leaves the bench's other figures printed.
    if (overrange || code != 8'(DecisionStep)) begin
      $display("activity conversion: code %0d overrange %b, expected %0d", code, overrange, DecisionStep);
      $display("bench_failures = 1");
    end else begin
      $display("activity conversion: code %0d over %0d steps", code, FullSteps);
      $display("bench_failures = 0");
    end
    $finish(0);
  end

  // WATCHDOG
  initial begin
    #1ms;
    $fatal(1, "watchdog expired at %0t", $time);
  end

endmodule
