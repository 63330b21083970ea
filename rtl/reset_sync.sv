// Reset synchroniser

module reset_sync (
  input  logic clk,
  input  logic reset_in,
  output logic reset_out
);

  logic first;

  // Assert at once, release on the second clock edge
  always_ff @(posedge clk or posedge reset_in)
    if (reset_in) begin
      first     <= 1'b1;
      reset_out <= 1'b1;
    end else begin
      first     <= 1'b0;
      reset_out <= first;
    end

endmodule
