// Reset test of the Legramp controller: counts output bits that are ever x or z from reset on.
`timescale 1ns / 1ps

module tb_legramp_reset;

  localparam realtime ClockPeriod = 50ns;
  localparam int OutputBits = 18;

  logic       clk = 1'b0;
  logic       rst_n = 1'bx;
  logic       start = 1'bx;
  logic [8:0] steps = 'x;
  logic       test_mode = 1'bx;
  logic       test_decision = 1'bx;
  logic       decision = 1'bx;
  logic [7:0] gray = 'x;
  logic       scan_clk = 1'bx;
  logic       scan_en = 1'bx;
  logic       scan_in = 1'bx;

  logic       az, smp, cmp, ramp_en, test, ramp_start, overrange, done, scan_out;
  logic [7:0] code;

  logic [OutputBits-1:0] outputs;
  logic [OutputBits-1:0] ever_unknown = '0;
  logic                  watching = 1'b0;
  int                    samples = 0;

  legramp_ctrl dut (.*);

  assign outputs = {az, smp, cmp, ramp_en, test, ramp_start, code, overrange, done, scan_out};

  // UNKNOWN WATCH
  // Every output bit is looked at on both clock edges and whenever it changes.
  task automatic look();
    for (int i = 0; i < OutputBits; i++)
      if ($isunknown(outputs[i]))
        ever_unknown[i] = 1'b1;
    samples++;
  endtask

  always @(clk or outputs) begin
    if (watching) begin
      #1;
      look();
    end
  end

  // SCAN READ
  task automatic read_frame();
    scan_en = 1'b1;
    #(3 * ClockPeriod);
    repeat (27) begin
      scan_clk = 1'b1;
      #(2 * ClockPeriod);
      scan_clk = 1'b0;
      scan_in = ~scan_in;
      #(2 * ClockPeriod);
    end
    scan_en = 1'b0;
  endtask

  // STIMULUS
  initial begin
    // reset asserted with every input unknown and the clock stopped
    #5 rst_n = 1'b0;
    #5;
    watching = 1'b1;
    look();

    // clock runs in reset, inputs still unknown
    #10;
    fork
      forever #(ClockPeriod / 2) clk = ~clk;
    join_none
    #(4 * ClockPeriod);

    // inputs known, reset released between edges
    start = 1'b0;
    steps = 9'd16;
    test_mode = 1'b0;
    test_decision = 1'b0;
    decision = 1'b0;
    gray = 8'd0;
    scan_clk = 1'b0;
    scan_en = 1'b0;
    scan_in = 1'b0;
    #(2 * ClockPeriod + 10ns);
    rst_n = 1'b1;

    // one conversion with a decision, one code test cycle and one decision test cycle
    #(2 * ClockPeriod);
    start = 1'b1;
    #(30 * ClockPeriod);
    gray = 8'd37;
    decision = 1'b1;
    #(20 * ClockPeriod);
    start = 1'b0;
    decision = 1'b0;
    #(60 * ClockPeriod);
    test_mode = 1'b1;
    #(4 * ClockPeriod);
    start = 1'b1;
    #(4 * ClockPeriod);
    start = 1'b0;
    #(100 * ClockPeriod);
    read_frame();
    test_decision = 1'b1;
    #(4 * ClockPeriod);
    start = 1'b1;
    #(4 * ClockPeriod);
    start = 1'b0;
    decision = 1'b1;
    #(60 * ClockPeriod);
    read_frame();

    // reset again in the middle of a cycle
    start = 1'b1;
    #(25 * ClockPeriod);
    rst_n = 1'b0;
    #(3 * ClockPeriod);
    rst_n = 1'b1;
    #(10 * ClockPeriod);

    watching = 1'b0;
    $display("reset_samples = %0d", samples);
    $display("unknown_outputs = %0d", $countones(ever_unknown));
    if (ever_unknown != '0)
      $display("unknown output bits (az smp cmp ramp_en test ramp_start code overrange done scan_out): %b",
               ever_unknown);
    $finish(0);
  end

  // WATCHDOG
  initial begin
    #1ms;
    $fatal(1, "watchdog expired at %0t", $time);
  end

endmodule
