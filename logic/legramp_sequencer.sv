// Phase sequencer, test mode selection and Gray pairing shared by a bank of Legramp columns.
`timescale 1ns / 1ps

module legramp_sequencer #(
    parameter int SettleClocks = 5     // ramp held at its bottom level after compare start
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic [8:0] steps,          // ramp steps in the window, 1 to 256
    input  logic       test_mode,      // asynchronous
    input  logic       test_decision,  // asynchronous
    input  logic [7:0] gray,
    output logic       az,
    output logic       smp,
    output logic       cmp,
    output logic       ramp_en,
    output logic       test,
    output logic       ramp_start,
    output logic       done,
    output logic [7:0] gray_paired,
    output logic       clear,          // column latches cleared, high through PAUSE
    output logic       open,           // column latches follow the count, PAUSE to R + W - 25 ns
    output logic       watch,          // column latches close on a decision, R + 2 to R + W
    output logic       track,          // decision synchroniser runs through the test window
    output logic       load_code,
    output logic       load_decision
);

  localparam int AutozeroClocks = 16;
  localparam int ClocksPerStep = 4;
  localparam int DecisionClocks = 16;

  // Every column dumps its sample onto the shared ramp line at compare start, so the ramp
  // waits SettleClocks for the line to recover and decisions are blanked until then. The
  // blanking lasts to edge R + 2 from ramp start R, because out can pulse as n1 discharges.
  localparam int BlankClocks = 2;

  typedef enum logic [2:0] {
    IDLE,
    AUTOZERO,
    ISOLATE,
    PAUSE,
    COMPARE,
    RELEASE
  } phase_t;

  phase_t      phase;
  logic [10:0] count;            // clocks in the current phase
  logic [1:0]  test_sync;
  logic [1:0]  decision_mode_sync;
  logic        decision_cycle;   // decision test mode, fixed for the cycle
  logic [10:0] window_clocks;
  logic [10:0] settle;           // compare start to ramp start
  logic        comparing;
  logic        converting;       // compare phase of a conversion
  logic        finish;           // window end
  logic        following;        // open after the next falling edge
  logic        watching;         // watch after this edge
  logic        pairing;          // gray_paired loads at this edge

  // WINDOW
  // The window end F = R + W + 2 leaves the column latches two clocks to settle after they
  // close, by R + W at the latest, and in decision test mode lets the synchroniser pass the
  // sample at C0 + 16. A decision test cycle starts no ramp, so its window runs from compare
  // start. In COMPARE, count holds k - 1 at edge C0 + k.
  assign settle = decision_cycle ? 11'd0 : 11'(SettleClocks);
  assign window_clocks = decision_cycle ? 11'(DecisionClocks) : 11'(steps) * 11'(ClocksPerStep);
  assign comparing = (phase == COMPARE);
  assign converting = comparing && !decision_cycle;
  assign finish = comparing && (count == settle + window_clocks + 11'd1);
  assign following = ((phase == PAUSE) && !decision_cycle) ||
                     (converting && (count + 11'd2 <= settle + window_clocks));
  assign watching = converting && (count + 11'd1 >= settle + 11'(BlankClocks)) &&
                    (count + 11'd2 <= settle + window_clocks);
  assign pairing = following && !(watching && !watch);
  assign track = comparing && decision_cycle;
  assign load_code = finish && !decision_cycle;
  assign load_decision = finish && decision_cycle;

  // MODE PINS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      test_sync          <= '0;
      decision_mode_sync <= '0;
    end else begin
      test_sync          <= {test_sync[0], test_mode};
      decision_mode_sync <= {decision_mode_sync[0], test_decision};
    end
  end

  // GRAY PAIRING AND COLUMN LATCH CONTROL
  // A column latch holds gray_paired, the count one clock old, at the instant of its decision,
  // so a decision at t after ramp start reads count m for m T + 50 ns <= t < (m + 1) T + 50 ns.
  // A ramp step reaches a column through the line and the ramp gate and a first stage at its
  // rail then needs well over a clock to decide, so the lead gives the decision one clock more in
  // its own count. gray_paired holds at R + 2, where watch rises, so that a decision already high
  // closes the latches on a settled count rather than racing the pairing register, and it holds
  // from R + W.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gray_paired <= '0;
      clear       <= 1'b1;
      watch       <= 1'b0;
    end else begin
      if (pairing)
        gray_paired <= gray;
      clear <= (phase == ISOLATE) && !decision_cycle;
      watch <= watching;
    end
  end

  // open moves on the falling edge, half a clock before the rising edge that would load it, so
  // the latches open and close 25 ns clear of every change of gray_paired. It rises in PAUSE and
  // falls at R + W - 25 ns, and the count is the same on both sides of that fall.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      open <= 1'b0;
    else
      open <= following;
  end

  // PHASE SEQUENCER
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase          <= IDLE;
      count          <= '0;
      az             <= 1'b0;
      smp            <= 1'b0;
      cmp            <= 1'b0;
      ramp_en        <= 1'b0;
      ramp_start     <= 1'b0;
      done           <= 1'b0;
      test           <= 1'b0;
      decision_cycle <= 1'b0;
    end else begin
      count <= count + 11'd1;

      case (phase)
        IDLE: begin
          count          <= '0;
          test           <= test_sync[1];
          decision_cycle <= test_sync[1] && decision_mode_sync[1];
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

        // The ramp is asked for only in a conversion. In decision test mode the bench
        // holds the ramp line at a DC level.
        PAUSE: begin
          phase      <= COMPARE;
          count      <= '0;
          cmp        <= 1'b1;
          ramp_en    <= 1'b1;
          ramp_start <= !decision_cycle && (SettleClocks == 0);
        end

        COMPARE: begin
          if (!decision_cycle && count == 11'(SettleClocks - 1))
            ramp_start <= 1'b1;
          if (finish) begin
            phase <= RELEASE;
            done  <= 1'b1;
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

endmodule
