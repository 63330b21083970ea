// PRBS7 checker

module prbs_check (
  input  logic        rdclk,
  input  logic        reset,
  input  logic [31:0] window,
  input  logic [15:0] word,
  input  logic        capture,
  output logic [11:0] errors,
  output logic        even_error,
  output logic        odd_error,
  output logic [6:0]  position
);

  logic        even_flag;
  logic        odd_flag;
  logic [11:0] count;
  logic        even_seen;
  logic        odd_seen;

  // Check each new bit against the same sampler's bits 6 and 7 before it, then count words in error
  // Either sampler's bits alone are the same PRBS7, so each is checked on its own. In the window the
  // two samplers' bits alternate, so those bits lie 12 and 14 places back.
  always_ff @(posedge rdclk or posedge reset)
    if (reset) begin
      even_flag  <= 1'b0;
      odd_flag   <= 1'b0;
      count      <= '0;
      even_seen  <= 1'b0;
      odd_seen   <= 1'b0;
      errors     <= '0;
      even_error <= 1'b0;
      odd_error  <= 1'b0;
      position   <= '0;
    end else begin
      even_flag <= |((window ^ (window << 12) ^ (window << 14)) & 32'h5555_0000);
      odd_flag  <= |((window ^ (window << 12) ^ (window << 14)) & 32'haaaa_0000);
      if (capture) begin
        errors     <= count;
        even_error <= even_seen;
        odd_error  <= odd_seen;
        position   <= word[15:9];
        count      <= {11'd0, even_flag | odd_flag};
        even_seen  <= even_flag;
        odd_seen   <= odd_flag;
      end else begin
        if ((even_flag || odd_flag) && count != 12'hfff)
          count <= count + 12'd1;
        even_seen <= even_seen | even_flag;
        odd_seen  <= odd_seen | odd_flag;
      end
    end

endmodule
