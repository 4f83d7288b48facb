// Controller with the bench Gray counter, packed into one vector each way for d_cosim.
`timescale 1ns / 1ps

// BIT ORDER
// Node k of each d_cosim bracket list is vector bit k, hence the ascending ranges.
// bench_in:  clk, rst_n, start, decision, window, start_code[7:0], test_mode, test_decision,
//            scan_clk, scan_en, scan_in
// bench_out: az, smp, cmp, ramp_en, test, ramp_start, done, overrange, code[7:0], gray[7:0],
//            scan_out
// Every bus is listed MSB first.
module legramp_cosim #(
    parameter int SettleClocks = 5
) (
    input  logic [0:17] bench_in,
    output logic [0:24] bench_out
);

  logic       clk;
  logic       rst_n;
  logic       start;
  logic       decision;
  logic       window;      // 1 for the 16-step window, 0 for the full ramp
  logic [7:0] start_code;
  logic       test_mode;
  logic       test_decision;
  logic       scan_clk;
  logic       scan_en;
  logic       scan_in;

  logic       az;
  logic       smp;
  logic       cmp;
  logic       ramp_en;
  logic       test;
  logic       ramp_start;
  logic       done;
  logic       overrange;
  logic [7:0] code;
  logic       scan_out;

  logic [7:0] count;       // binary ramp step count
  logic [1:0] step_clocks;
  logic [7:0] gray;

  // UNPACK
  assign clk           = bench_in[0];
  assign rst_n         = bench_in[1];
  assign start         = bench_in[2];
  assign decision      = bench_in[3];
  assign window        = bench_in[4];
  assign start_code    = bench_in[5:12];
  assign test_mode     = bench_in[13];
  assign test_decision = bench_in[14];
  assign scan_clk      = bench_in[15];
  assign scan_en       = bench_in[16];
  assign scan_in       = bench_in[17];

  // BENCH GRAY COUNTER
  // The count advances on every fourth edge after ramp_start, so step n of the ramp
  // spans clocks 4n to 4n + 4 from ramp start.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count       <= '0;
      step_clocks <= '0;
    end else if (!ramp_start) begin
      count       <= start_code;
      step_clocks <= '0;
    end else begin
      step_clocks <= step_clocks + 2'd1;
      if (step_clocks == 2'd3)
        count <= count + 8'd1;
    end
  end

  assign gray = count ^ (count >> 1);

  // CONTROLLER
  legramp_ctrl #(
      .SettleClocks(SettleClocks)
  ) controller (
      .clk          (clk),
      .rst_n        (rst_n),
      .start        (start),
      .steps        (window ? 9'd16 : 9'd256),
      .test_mode    (test_mode),
      .test_decision(test_decision),
      .decision     (decision),
      .gray         (gray),
      .scan_clk     (scan_clk),
      .scan_en      (scan_en),
      .scan_in      (scan_in),
      .az           (az),
      .smp          (smp),
      .cmp          (cmp),
      .ramp_en      (ramp_en),
      .test         (test),
      .ramp_start   (ramp_start),
      .code         (code),
      .overrange    (overrange),
      .done         (done),
      .scan_out     (scan_out)
  );

  // PACK
  assign bench_out = {az, smp, cmp, ramp_en, test, ramp_start, done, overrange, code, gray, scan_out};

endmodule
