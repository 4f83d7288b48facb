// Scan frame register and serial port of a Legramp bank, run on the controller clock.
`timescale 1ns / 1ps

module legramp_scan (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       scan_clk,       // asynchronous, at most clk / 4
    input  logic       scan_en,        // asynchronous
    input  logic       scan_in,        // asynchronous
    output logic       scan_out,
    input  logic       load_code,
    input  logic [7:0] code,
    input  logic       overrange,
    input  logic       load_decision,
    input  logic       decision
);

  localparam logic [3:0] Header = 4'b1010;
  localparam logic [4:0] MaxDecisions = 5'd16;

  // FRAME FIELDS
  // frame[26] leaves first: header[26:23], mode[22], count[21:17], data[16:1], parity[0]
  logic [26:0] frame;
  logic        consumed;         // frame shifted since its last load
  logic [2:0]  scan_clk_sync;    // two synchroniser stages and the previous sample
  logic [1:0]  scan_en_sync;
  logic [1:0]  scan_in_sync;

  logic        shift;
  logic        idle_port;
  logic        append;
  logic [4:0]  held_count;
  logic [14:0] kept_data;        // all but the oldest held decision
  logic [4:0]  decision_count;
  logic [15:0] decision_data;

  function automatic logic [26:0] frame_of(input logic mode, input logic [4:0] count,
                                           input logic [15:0] data);
    return {Header, mode, count, data, ^{mode, count, data}};
  endfunction

  // PORT SYNCHRONISERS
  // The port is sampled on clk and shifts on a rising scan_clk seen by the synchroniser,
  // so scan_clk needs high and low times of two clk periods.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      scan_clk_sync <= '0;
      scan_en_sync  <= '0;
      scan_in_sync  <= '0;
    end else begin
      scan_clk_sync <= {scan_clk_sync[1:0], scan_clk};
      scan_en_sync  <= {scan_en_sync[0], scan_en};
      scan_in_sync  <= {scan_in_sync[0], scan_in};
    end
  end

  assign shift = scan_en_sync[1] && scan_clk_sync[1] && !scan_clk_sync[2];
  assign idle_port = !scan_en_sync[1];

  // DECISION RECORD
  // A decision extends the record in the frame until the frame is read; after a read or a
  // code frame the next decision starts a new record.
  assign held_count = frame[21:17];
  assign kept_data = frame[15:1];
  assign append = !consumed && frame[22];
  assign decision_count = !append ? 5'd1 : (held_count == MaxDecisions) ? MaxDecisions : held_count + 5'd1;
  assign decision_data = append ? {kept_data, decision} : {15'd0, decision};

  // FRAME REGISTER
  // Loads wait for a quiet port, so a frame never changes under a read. A cycle that ends
  // while scan_en is high loads nothing, and the count shows the decision as missing.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      frame    <= '0;
      consumed <= 1'b0;
    end else if (shift) begin
      frame    <= {frame[25:0], scan_in_sync[1]};
      consumed <= 1'b1;
    end else if (idle_port && load_code) begin
      frame    <= frame_of(1'b0, 5'd1, {7'd0, overrange, code});
      consumed <= 1'b0;
    end else if (idle_port && load_decision) begin
      frame    <= frame_of(1'b1, decision_count, decision_data);
      consumed <= 1'b0;
    end
  end

  assign scan_out = frame[26];

endmodule
