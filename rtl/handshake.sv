// Status handshake

module handshake (
  input  logic clk,
  input  logic reset,
  input  logic clear,
  input  logic request,
  output logic busy,
  output logic done,

  input  logic rdclk,
  input  logic rd_reset,
  output logic capture
);

  logic req;
  logic ack_meta;
  logic ack_sync;
  logic ack_seen;
  logic req_meta;
  logic req_sync;
  logic ack;

  // Request side on clk
  // clear is the link reset, which also resets the word clock side, so neither half keeps a stale toggle.
  always_ff @(posedge clk or posedge reset)
    if (reset) begin
      req      <= 1'b0;
      ack_meta <= 1'b0;
      ack_sync <= 1'b0;
      ack_seen <= 1'b0;
    end else if (clear) begin
      req      <= 1'b0;
      ack_meta <= 1'b0;
      ack_sync <= 1'b0;
      ack_seen <= 1'b0;
    end else begin
      ack_meta <= ack;
      ack_sync <= ack_meta;
      ack_seen <= ack_sync;
      if (request && !busy)
        req <= ~req;
    end

  assign busy = (req != ack_sync) || (ack_sync != ack_seen);
  assign done = ack_sync != ack_seen;

  // Acknowledge side on rdclk
  always_ff @(posedge rdclk or posedge rd_reset)
    if (rd_reset) begin
      req_meta <= 1'b0;
      req_sync <= 1'b0;
      ack      <= 1'b0;
    end else begin
      req_meta <= req;
      req_sync <= req_meta;
      ack      <= req_sync;
    end

  assign capture = req_sync != ack;

endmodule
