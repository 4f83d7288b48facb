// Phase sequencer and Gray code latch of one Legramp column.
`timescale 1ns / 1ps

module legramp_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic [8:0] steps,      // ramp steps in the window, 1 to 256
    input  logic       test_mode,
    input  logic       decision,   // channel out, asynchronous
    input  logic [7:0] gray,
    output logic       az,
    output logic       smp,
    output logic       cmp,
    output logic       ramp_en,
    output logic       test,
    output logic       ramp_start,
    output logic [7:0] code,       // binary
    output logic       overrange,
    output logic       done
);

  localparam int AutozeroClocks = 16;
  localparam int ClocksPerStep = 4;

  // Decisions sampled at the first edge after compare start are blanked.
  // A sample taken at edge C0 + k reaches the latch at edge C0 + k + 2.
  localparam int FirstValidCount = 3;

  typedef enum logic [2:0] {
    IDLE,
    AUTOZERO,
    ISOLATE,
    PAUSE,
    COMPARE,
    RELEASE
  } phase_t;

  phase_t      phase;
  logic [10:0] count;           // clocks in the current phase
  logic [1:0]  decision_sync;
  logic [7:0]  gray_delayed [2];
  logic [7:0]  latch_gray;
  logic        latch_open;

  logic        freeze;
  logic [7:0]  latch_next;
  logic        window_end;

  // CODE LATCH CONTROL
  assign freeze = latch_open && decision_sync[1] && (count >= 11'(FirstValidCount));
  assign latch_next = latch_open ? gray_delayed[1] : latch_gray;

  // The transfer waits two clocks beyond steps * 4 for the synchroniser, so that a
  // decision sampled at the last edge of the final step is still captured.
  assign window_end = (count == 11'(steps) * 11'(ClocksPerStep) + 11'd1);

  function automatic logic [7:0] gray_to_binary(input logic [7:0] value);
    logic [7:0] result;
    result[7] = value[7];
    for (int i = 6; i >= 0; i--)
      result[i] = result[i+1] ^ value[i];
    return result;
  endfunction

  // SYNCHRONISER
  // gray is delayed by the same two flops so that each decision sample stays paired
  // with the count present at the edge that took it.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      decision_sync   <= '0;
      gray_delayed[0] <= '0;
      gray_delayed[1] <= '0;
    end else begin
      decision_sync   <= {decision_sync[0], decision};
      gray_delayed[0] <= gray;
      gray_delayed[1] <= gray_delayed[0];
    end
  end

  // PHASE SEQUENCER
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase      <= IDLE;
      count      <= '0;
      az         <= 1'b0;
      smp        <= 1'b0;
      cmp        <= 1'b0;
      ramp_en    <= 1'b0;
      ramp_start <= 1'b0;
      latch_gray <= '0;
      latch_open <= 1'b0;
      code       <= '0;
      overrange  <= 1'b0;
      done       <= 1'b0;
    end else begin
      count <= count + 11'd1;

      case (phase)
        IDLE: begin
          count <= '0;
          if (start) begin
            phase <= AUTOZERO;
            az    <= 1'b1;
            smp   <= 1'b1;
            done  <= 1'b0;
          end
        end

        AUTOZERO: begin
          if (count == 11'(AutozeroClocks - 1)) begin
            phase <= ISOLATE;
            az    <= 1'b0;
          end
        end

        ISOLATE: begin
          phase <= PAUSE;
          smp   <= 1'b0;
        end

        PAUSE: begin
          phase      <= COMPARE;
          count      <= '0;
          cmp        <= 1'b1;
          ramp_en    <= 1'b1;
          ramp_start <= 1'b1;
          latch_open <= 1'b1;
        end

        COMPARE: begin
          latch_gray <= latch_next;
          if (freeze)
            latch_open <= 1'b0;
          if (window_end) begin
            phase      <= RELEASE;
            latch_open <= 1'b0;
            code       <= gray_to_binary(latch_next);
            overrange  <= latch_open && !freeze;
            done       <= 1'b1;
          end
        end

        RELEASE: begin
          phase      <= IDLE;
          cmp        <= 1'b0;
          ramp_en    <= 1'b0;
          ramp_start <= 1'b0;
        end

        default: phase <= IDLE;
      endcase
    end
  end

  // TEST MODE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      test <= 1'b0;
    else
      test <= test_mode;
  end

endmodule
