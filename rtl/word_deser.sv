// Word deserialiser and bit-slip

module word_deser (
  input  logic         rdclk,
  input  logic         reset,
  input  logic [63:0]  d,
  input  logic [31:0]  slip,
  output logic [255:0] window,
  output logic [127:0] word
);

  logic [63:0]  first;
  logic [63:0]  second;
  logic [63:0]  held;
  logic [127:0] previous;

  // Take the earlier group on the falling edge
  always_ff @(negedge rdclk or posedge reset)
    if (reset)
      first <= '0;
    else
      first <= d;

  // Register the later group, and hold the earlier one beside it, on the rising edge
  // d changes 360 to 430 ps after each rdclk edge, too late for the bit-slip shift and the checkers'
  // flags at the slow library, so it goes straight into registers. That costs one rdclk cycle.
  always_ff @(posedge rdclk or posedge reset)
    if (reset) begin
      second <= '0;
      held   <= '0;
    end else begin
      second <= d;
      held   <= first;
    end

  // Join the last two words of each lane, oldest bit first, and select sixteen at the lane's slip
  for (genvar lane = 0; lane < 8; lane++) begin : g_lane
    assign window[32*lane +: 32] = {second[8*lane +: 8], held[8*lane +: 8], previous[16*lane +: 16]};

    always_ff @(posedge rdclk or posedge reset)
      if (reset) begin
        previous[16*lane +: 16] <= '0;
        word[16*lane +: 16]     <= '0;
      end else begin
        previous[16*lane +: 16] <= window[32*lane + 16 +: 16];
        word[16*lane +: 16]     <= 16'(window[32*lane +: 32] >> slip[4*lane +: 4]);
      end
  end

endmodule
