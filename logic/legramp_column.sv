// Gray code latches and decision bit that each Legramp column owns, with no clock of their own.
`timescale 1ns / 1ps

module legramp_column (
    input  logic       decision,          // channel out, asynchronous
    input  logic [7:0] gray_paired,       // bank count, one clock old
    input  logic       clear,             // latches cleared for the next conversion
    input  logic       open,              // compare start to window end
    input  logic       watch,             // decisions taken, past the blanking
    output logic [7:0] gray_code,
    output logic       overrange
);

  logic decide;
  logic decided;
  logic follow;

  // DECISION BIT
  // A flop with its D tied high, clocked by the decision itself past the blanking and cleared
  // before each conversion, so it holds whatever out does later. A D latch with its reset folded
  // into the gate would race D against the gate as clear falls. A decision that only grazes the
  // threshold can leave it metastable, and it then has the whole readout to resolve.
  assign decide = decision && watch;

  always_ff @(posedge decide or posedge clear) begin
    if (clear)
      decided <= 1'b0;
    else
      decided <= 1'b1;
  end

  // GRAY LATCHES
  // Only one Gray bit changes per step, so latches closing on a change err by at most 1 LSB.
  assign follow = open && !decided;

  always_latch begin
    if (follow)
      gray_code = gray_paired;
  end

  assign overrange = !decided;

endmodule
