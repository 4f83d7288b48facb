// Shared readout of a Legramp bank: decision synchroniser, Gray to binary and code register.
`timescale 1ns / 1ps

module legramp_readout (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       decision,          // channel out, asynchronous
    input  logic       track,             // decision test window
    input  logic [7:0] column_gray,       // latched by the column
    input  logic       column_overrange,
    input  logic       load,
    output logic       level,             // synchronised decision
    output logic [7:0] result,            // binary code of the column
    output logic       result_overrange,
    output logic [7:0] code,
    output logic       overrange
);

  logic [1:0] decision_sync;

  function automatic logic [7:0] gray_to_binary(input logic [7:0] value);
    logic [7:0] binary;
    binary[7] = value[7];
    for (int i = 6; i >= 0; i--)
      binary[i] = binary[i+1] ^ value[i];
    return binary;
  endfunction

  // SYNCHRONISER
  // Only the decision test mode samples out on the clock, so it runs only through that window.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      decision_sync <= '0;
    else if (track)
      decision_sync <= {decision_sync[0], decision};
  end

  assign level = decision_sync[1];

  // CODE REGISTER
  // The column's latches closed two clocks before the load at the latest.
  assign result = gray_to_binary(column_gray);
  assign result_overrange = column_overrange;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code      <= '0;
      overrange <= 1'b0;
    end else if (load) begin
      code      <= result;
      overrange <= result_overrange;
    end
  end

endmodule
