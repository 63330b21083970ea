// Word deserialiser latency probe

`timescale 1ns / 1ps

module latency_tb;

  localparam real HALF = 5.0;
  localparam int GROUPS = 12;

  logic         rdclk = 1'b1;
  logic         reset = 1'b0;
  logic [63:0]  d = '0;
  logic [31:0]  slip = '0;
  logic [255:0] window;
  logic [127:0] word;

  word_deser dut (.rdclk(rdclk), .reset(reset), .d(d), .slip(slip), .window(window), .word(word));

  // Stream one marked bit through lane 0 and report the rising edge that first loads it as word bit 0
  task automatic probe(input int bit_slip, input int mark);
    int loaded;
    loaded = -1;
    rdclk = 1'b1;
    #(HALF);
    reset = 1'b1;
    d = '0;
    slip = {8{4'(bit_slip)}};
    #(HALF);
    reset = 1'b0;
    #(HALF / 2);

    // Present group g half a phase before edge g; even edges fall and odd edges rise
    for (int g = 0; g < GROUPS; g++) begin
      d = '0;
      for (int k = 0; k < 8; k++)
        d[k] = (8 * g + k == mark);
      #(HALF / 2);
      rdclk = ~rdclk;
      #(HALF / 10);
      if (rdclk && loaded < 0) begin
        if ($isunknown(word[0]))
          $display("latency_tb: unknown word bit 0 at edge %0d", g);
        else if (word[0])
          loaded = g;
      end
      #(HALF / 2 - HALF / 10);
    end
    if (loaded >= 0)
      $display("slip %0d mark %0d group %0d loaded %0d", bit_slip, mark, mark / 8, loaded);
  endtask

  initial begin
    for (int s = 0; s < 16; s++)
      for (int mark = 16; mark < 48; mark++)
        probe(s, mark);
    $display("latency_tb: done");
    $finish;
  end

endmodule
