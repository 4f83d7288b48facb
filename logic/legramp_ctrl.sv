// Legramp controller for one column: the shared sequencer, readout and scan port with one column's latches.
`timescale 1ns / 1ps

module legramp_ctrl #(
    parameter int SettleClocks = 5     // clocks from compare start to ramp start
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic [8:0] steps,          // ramp steps in the window, 1 to 256
    input  logic       test_mode,      // test mux selects vtest
    input  logic       test_decision,  // with test_mode: decision test mode, else code test mode
    input  logic       decision,       // channel out, asynchronous
    input  logic [7:0] gray,
    input  logic       scan_clk,
    input  logic       scan_en,
    input  logic       scan_in,
    output logic       az,
    output logic       smp,
    output logic       cmp,
    output logic       ramp_en,
    output logic       test,
    output logic       ramp_start,
    output logic [7:0] code,           // binary
    output logic       overrange,
    output logic       done,
    output logic       scan_out
);

  logic [7:0] gray_paired;
  logic       clear;
  logic       open;
  logic       watch;
  logic       track;
  logic       load_code;
  logic       load_decision;
  logic       level;
  logic [7:0] column_gray;
  logic       column_overrange;
  logic [7:0] result;
  logic       result_overrange;

  // SHARED
  legramp_sequencer #(
      .SettleClocks(SettleClocks)
  ) sequencer (
      .clk          (clk),
      .rst_n        (rst_n),
      .start        (start),
      .steps        (steps),
      .test_mode    (test_mode),
      .test_decision(test_decision),
      .gray         (gray),
      .az           (az),
      .smp          (smp),
      .cmp          (cmp),
      .ramp_en      (ramp_en),
      .test         (test),
      .ramp_start   (ramp_start),
      .done         (done),
      .gray_paired  (gray_paired),
      .clear        (clear),
      .open         (open),
      .watch        (watch),
      .track        (track),
      .load_code    (load_code),
      .load_decision(load_decision)
  );

  legramp_scan scan (
      .clk          (clk),
      .rst_n        (rst_n),
      .scan_clk     (scan_clk),
      .scan_en      (scan_en),
      .scan_in      (scan_in),
      .scan_out     (scan_out),
      .load_code    (load_code),
      .code         (result),
      .overrange    (result_overrange),
      .load_decision(load_decision),
      .decision     (level)
  );

  legramp_readout readout (
      .clk             (clk),
      .rst_n           (rst_n),
      .decision        (decision),
      .track           (track),
      .column_gray     (column_gray),
      .column_overrange(column_overrange),
      .load            (load_code),
      .level           (level),
      .result          (result),
      .result_overrange(result_overrange),
      .code            (code),
      .overrange       (overrange)
  );

  // COLUMN
  legramp_column column (
      .decision   (decision),
      .gray_paired(gray_paired),
      .clear      (clear),
      .open       (open),
      .watch      (watch),
      .gray_code  (column_gray),
      .overrange  (column_overrange)
  );

endmodule
