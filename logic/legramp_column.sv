// Decision capture and code register that each Legramp column owns.
`timescale 1ns / 1ps

module legramp_column (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       decision,          // channel out, asynchronous
    input  logic [7:0] gray_paired,       // bank count, delayed as the decision is
    input  logic       arm,
    input  logic       track,
    input  logic       valid,
    input  logic       finish,
    input  logic       load,
    output logic       level,             // synchronised decision
    output logic [7:0] result,            // binary code at finish
    output logic       result_overrange,
    output logic [7:0] code,
    output logic       overrange
);

  logic [1:0] decision_sync;
  logic       latch_open;
  logic [7:0] gray_latch;
  logic       freeze;

  function automatic logic [7:0] gray_to_binary(input logic [7:0] value);
    logic [7:0] binary;
    binary[7] = value[7];
    for (int i = 6; i >= 0; i--)
      binary[i] = binary[i+1] ^ value[i];
    return binary;
  endfunction

  assign freeze = latch_open && decision_sync[1] && valid;
  assign level = decision_sync[1];

  // SYNCHRONISER
  // Runs only while the latch is open, or through a decision window. A column that has
  // frozen its code clocks nothing more until the next compare phase.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      decision_sync <= '0;
    else if (latch_open || track)
      decision_sync <= {decision_sync[0], decision};
  end

  // CODE LATCH
  // The latch copies the paired count once, at the first valid decision, and holds it
  // whatever out does later in the window.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      latch_open <= 1'b0;
      gray_latch <= '0;
    end else begin
      if (arm)
        latch_open <= 1'b1;
      else if (freeze || finish)
        latch_open <= 1'b0;

      if (freeze)
        gray_latch <= gray_paired;
    end
  end

  // CODE REGISTER
  assign result = gray_to_binary(latch_open ? gray_paired : gray_latch);
  assign result_overrange = latch_open && !freeze;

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
