// Reset test of the logic top

`timescale 1ps/1fs

module reset_tb;

  localparam int OUTPUTS = 351;

  logic         clk = 1'b0;
  logic         reset_n = 1'b1;
  logic [5:0]   reg_address = '0;
  logic [15:0]  reg_write_data = '0;
  logic         reg_write = 1'b0;
  logic [15:0]  reg_read_data;
  logic         link_up;
  logic         link_error;
  logic [127:0] prbs_word;
  logic         rdclk = 1'b0;
  logic [63:0]  d = 'x;
  logic [127:0] word;
  logic         alive = 1'b0;
  logic [55:0]  deskew_code;
  logic [5:0]   strobe_code;
  logic [5:0]   trim;
  logic         gate;
  logic         divider_reset;
  logic         termination_en;
  logic         driver_en;
  logic [1:0]   mode;
  logic [2:0]   slew;

  ranzel_logic dut (.*);

  // Every output bit of the top
  wire [OUTPUTS-1:0] outputs = {reg_read_data, link_up, link_error, prbs_word, word, deskew_code, strobe_code, trim,
                                gate, divider_reset, termination_en, driver_en, mode, slew};

  bit [OUTPUTS-1:0] unknown = '0;
  bit               word_clock = 1'b0;

  // Host clock and the ungated strobe's alive
  initial forever #625 clk = ~clk;
  initial forever begin
    #5000;
    alive = ~alive;
  end

  // Word clock, only when asked for
  initial forever begin
    #625;
    if (word_clock)
      rdclk = ~rdclk;
  end

  // Mark the unknown output bits; return how many there are now
  function automatic int unknown_now();
    int count;
    count = 0;
    for (int n = 0; n < OUTPUTS; n++)
      if ($isunknown(outputs[n])) begin
        unknown[n] = 1'b1;
        count++;
      end
    return count;
  endfunction

  task automatic check(input string when);
    $display("reset_tb: %0d unknown output bits %s", unknown_now(), when);
  endtask

  task automatic write_register(input logic [5:0] address, input logic [15:0] value);
    @(negedge clk);
    reg_address    = address;
    reg_write_data = value;
    reg_write      = 1'b1;
    @(negedge clk);
    reg_write = 1'b0;
  endtask

  // Read every address and check the outputs at each read
  task automatic read_all(input string when);
    int worst;
    worst = 0;
    for (int address = 0; address < 64; address++) begin
      @(negedge clk);
      reg_address = 6'(address);
      @(negedge clk);
      if (unknown_now() > worst)
        worst = unknown_now();
    end
    $display("reset_tb: %0d unknown output bits at worst, reading every address %s", worst, when);
  endtask

  initial begin
    int count;

    // Power up in reset with the gate closed and no word clock
    // Assert the reset after time zero, because Icarus gives an asynchronous reset no edge at time zero.
    #100;
    reset_n = 1'b0;
    repeat (10) @(posedge clk);
    check("in reset at power-up");
    reset_n = 1'b1;
    repeat (10) @(posedge clk);
    check("after reset with the word clock stopped");
    read_all("after reset");

    // Fill the word clock's registers with unknown data through a bring-up that keeps its codes
    write_register(6'h05, 16'd4);
    write_register(6'h00, 16'h0009);
    word_clock = 1'b1;
    repeat (200) @(posedge clk);
    count = 0;
    for (int n = 0; n < 128; n++)
      if ($isunknown(word[n]))
        count++;
    $display("reset_tb: %0d unknown word bits before the second reset, gate %b", count, gate);

    // Stop the word clock, close the gate by reset, and check again
    word_clock = 1'b0;
    repeat (4) @(posedge clk);
    reset_n = 1'b0;
    repeat (10) @(posedge clk);
    check("in reset with the word clock stopped after a run");
    reset_n = 1'b1;
    repeat (10) @(posedge clk);
    check("after the second reset");
    read_all("after the second reset");

    count = 0;
    for (int n = 0; n < OUTPUTS; n++)
      if (unknown[n])
        count++;
    $display("unknown_outputs %0d", count);
    $display("outputs_checked %0d", OUTPUTS);
    $finish;
  end

endmodule
