// PRBS7 word generator

module prbs_gen (
  input  logic         clk,
  input  logic         reset,
  output logic [127:0] word
);

  logic [6:0]  state;
  logic [22:0] run;
  logic [15:0] bits;

  // Extend the register by sixteen bits, oldest bit first
  assign run[6:0] = {state[0], state[1], state[2], state[3], state[4], state[5], state[6]};
  for (genvar k = 0; k < 16; k++) begin : g_step
    assign run[k + 7] = run[k] ^ run[k + 1];
  end

  always_ff @(posedge clk or posedge reset)
    if (reset) begin
      state <= 7'h7f;
      bits  <= '0;
    end else begin
      state <= {run[16], run[17], run[18], run[19], run[20], run[21], run[22]};
      bits  <= run[22:7];
    end

  // Send the same sixteen bits on every lane
  assign word = {8{bits}};

endmodule
