// Logic testbench around the link model's tables

`timescale 1ps/1fs

module logic_tb;

  localparam longint UI = 78125;
  localparam int     CLOCK_PS = 1250;
  localparam int     PRBS_PERIOD = 127;

  localparam logic [5:0] CONTROL   = 6'h00;
  localparam logic [5:0] MODE      = 6'h01;
  localparam logic [5:0] REFERENCE = 6'h02;
  localparam logic [5:0] STATUS    = 6'h03;
  localparam logic [5:0] STROBE    = 6'h04;
  localparam logic [5:0] BIAS_WAIT = 6'h05;
  localparam logic [5:0] TIMEOUT   = 6'h06;
  localparam logic [5:0] STEP      = 6'h07;
  localparam logic [5:0] HOLD      = 6'h08;
  localparam logic [5:0] DESKEW    = 6'h10;
  localparam logic [5:0] ERRORS    = 6'h18;

  localparam logic [3:0] ALIVE        = 4'd2;
  localparam logic [3:0] DESKEW_STATE = 4'd5;

  localparam logic [15:0] ENABLE   = 16'h0001;
  localparam logic [15:0] RESTART  = 16'h0002;
  localparam logic [15:0] SAMPLE   = 16'h0004;
  localparam logic [15:0] MANUAL   = 16'h0008;
  localparam logic [15:0] TRANSMIT = 16'h0010;

  // Short bring-up waits through the product's own registers
  localparam logic [15:0] BENCH_BIAS_WAIT = 16'd16;
  localparam logic [15:0] BENCH_TIMEOUT   = 16'd200;
  localparam logic [15:0] BENCH_STEP      = {8'd4, 8'd4};
  localparam logic [15:0] BENCH_HOLD      = 16'd2;

  // DUT ports
  logic         clk = 1'b0;
  logic         reset_n = 1'b0;
  logic [5:0]   reg_address = '0;
  logic [15:0]  reg_write_data = '0;
  logic         reg_write = 1'b0;
  logic [15:0]  reg_read_data;
  logic         link_up;
  logic         link_error;
  logic [127:0] prbs_word;
  logic         rdclk = 1'b0;
  logic [63:0]  d = '0;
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

  // Tables, in femtoseconds
  logic [31:0] data_delay [0:1023];
  logic [31:0] strobe_rise [0:4095];
  logic [31:0] strobe_fall [0:4095];
  logic [31:0] eye [0:31];

  // Run settings
  string      tables;
  string      result_name;
  string      trace_name;
  string      scenario;
  int         result_file;
  int         trace_file = 0;
  int         random_state = 1;
  int         reference = -1;
  int         lose_after = 40;
  int         bad_code;
  int         bad_lane = 4;
  int         cycle_limit = 400000;
  longint     skew [0:7];
  bit         strobe_present = 1'b1;
  int         failures = 0;

  // PRBS7, and its bits from each position placed at the even or the odd places of a byte
  bit         prbs [0:PRBS_PERIOD-1];
  logic [7:0] even_table [0:2*PRBS_PERIOD-1];
  logic [7:0] odd_table [0:2*PRBS_PERIOD-1];

  // Monitor state
  int         gate_violations = 0;
  int         strobe_steps = 0;
  int         stale_handshakes = 0;
  int         handshakes = 0;
  int         open_cycles = 0;
  logic [11:0] last_strobe = 12'h820;
  logic       last_gate = 1'b0;
  logic       last_divider_reset = 1'b1;
  bit         outstanding = 1'b0;
  realtime    request_time = 0;
  realtime    capture_time = 0;
  longint     cycles = 0;
  int         steps = 0;
  int         deskew_steps = 0;

  // Host clock, off the word clock's edges
  initial begin
    #417;
    forever #(CLOCK_PS / 2) clk = ~clk;
  end

  // Alive, the ungated strobe divided by 64
  initial forever begin
    #5000;
    if (strobe_present)
      alive = ~alive;
  end

  // PRBS7 from an all-ones register, as the far die sends it
  initial begin
    logic [6:0] register;
    register = 7'h7f;
    for (int n = 0; n < PRBS_PERIOD; n++) begin
      prbs[n]  = register[6] ^ register[5];
      register = {register[5:0], register[6] ^ register[5]};
    end
    for (int n = 0; n < 2 * PRBS_PERIOD; n++)
      for (int j = 0; j < 4; j++) begin
        even_table[n][2*j]     = prbs[(n + 2*j) % PRBS_PERIOD];
        even_table[n][2*j + 1] = 1'b0;
        odd_table[n][2*j]      = 1'b0;
        odd_table[n][2*j + 1]  = prbs[(n + 2*j) % PRBS_PERIOD];
      end
  end

  // Sampler offsets and eyes, worked out again whenever a code or the trim moves
  logic [67:0] sampled_codes = 'x;
  int          rise_index [0:7];
  int          fall_index [0:7];
  bit          rise_open [0:7];
  bit          fall_open [0:7];

  // Start of each sampler's window from its own bit's crossing
  // The tables give starts modulo a UI. A bit's two samplers are the same circuit, so the falling
  // one's window is taken as the copy nearest the rising one's; otherwise a start near 0 on one
  // edge and near a UI on the other would put the two samplers' bits a whole bit out of order.
  function automatic longint window_start(input int bit_index, input int edge_index);
    longint rise_start;
    longint start;
    rise_start = longint'(eye[4*bit_index]);
    start      = longint'(eye[4*bit_index + 2*edge_index]);
    if (start - rise_start > UI / 2)
      start = start - UI;
    else if (rise_start - start > UI / 2)
      start = start + UI;
    return start;
  endfunction

  // Bit offset of one sampler, and whether its phase lies in the eye
  // The sampler decides the bit whose own window, counted from that bit's crossing, holds the phase,
  // so a window that runs past the next crossing still gives its own bit.
  task automatic sampler(input longint fire, input int bit_index, input int edge_index, input int code,
                         output longint offset, output bit open);
    longint into;
    longint width;
    into   = fire - skew[bit_index] - longint'(data_delay[128*bit_index + code]) - window_start(bit_index, edge_index);
    width  = longint'(eye[4*bit_index + 2*edge_index + 1]);
    offset = into / UI;
    if (into - offset * UI < 0)
      offset = offset - 1;
    open = into - offset * UI < width;
  endtask

  task automatic place_samplers();
    longint rise;
    longint fall;
    longint offset;
    bit     open;
    rise = longint'(strobe_rise[64*strobe_code + trim]);
    fall = UI + longint'(strobe_fall[64*strobe_code + trim]);

    // Icarus leaves a task's output unwritten when it is an array element, so go through locals
    for (int bit_index = 0; bit_index < 8; bit_index++) begin
      sampler(rise, bit_index, 0, int'(deskew_code[7*bit_index +: 7]), offset, open);
      rise_index[bit_index] = int'(((offset % PRBS_PERIOD) + PRBS_PERIOD) % PRBS_PERIOD);
      rise_open[bit_index]  = open;
      sampler(fall, bit_index, 1, int'(deskew_code[7*bit_index +: 7]), offset, open);
      fall_index[bit_index] = int'(((offset % PRBS_PERIOD) + PRBS_PERIOD) % PRBS_PERIOD);
      fall_open[bit_index]  = open;
    end
    sampled_codes = {strobe_code, trim, deskew_code};
  endtask

  // Front end: samplers and deser of all eight bits, one group of four strobe cycles at a time
  // A group's bits change midway between word clock edges, as the deser's do. The PRBS position
  // of a group advances by eight bits, and each sampler adds its own offset. The lanes are
  // written out one by one because a loop costs Icarus several times more.
  `define LANE_BITS(b) ((rise_open[b] ? even_table[base + rise_index[b]] : (noise[8*b +: 8] & 8'h55)) | \
                        (fall_open[b] ? odd_table[base + fall_index[b]] : (noise[8*b +: 8] & 8'haa)))

  initial begin
    int          base;
    bit          running;
    logic [63:0] noise;
    #1;
    noise = 64'h9e3779b97f4a7c15 ^ 64'(random_state);
    base  = 0;
    forever begin
      running = 1'b0;
      if (strobe_present && gate) begin
        if (divider_reset)
          rdclk = 1'b0;
        else begin
          running = 1'b1;
          if ({strobe_code, trim, deskew_code} !== sampled_codes)
            place_samplers();
          noise = noise ^ (noise << 13);
          noise = noise ^ (noise >> 7);
          noise = noise ^ (noise << 17);
          d = {`LANE_BITS(7), `LANE_BITS(6), `LANE_BITS(5), `LANE_BITS(4),
               `LANE_BITS(3), `LANE_BITS(2), `LANE_BITS(1), `LANE_BITS(0)};
        end
      end
      #312.5;
      if (running)
        rdclk = ~rdclk;
      #312.5;
      base = base + 8;
      if (base >= PRBS_PERIOD)
        base = base - PRBS_PERIOD;
    end
  end

  // Strobe steps only with the gate closed, and the gate reopened with the divider held
  always @(negedge clk)
    if (reset_n) begin
      if ({strobe_code, trim} !== last_strobe) begin
        strobe_steps = strobe_steps + 1;
        if (gate !== 1'b0 || last_gate !== 1'b0)
          gate_violations = gate_violations + 1;
      end
      if (gate && !last_gate && !(divider_reset && last_divider_reset))
        gate_violations = gate_violations + 1;
      if (!divider_reset && last_divider_reset && (!gate || open_cycles < 2))
        gate_violations = gate_violations + 1;
      open_cycles        = gate ? open_cycles + 1 : 0;
      last_strobe        = {strobe_code, trim};
      last_gate          = gate;
      last_divider_reset = divider_reset;
    end

  // Every status answer follows its own request
  always @(posedge rdclk)
    if (dut.u_handshake.capture)
      capture_time = $realtime;

  always @(posedge clk)
    if (dut.u_handshake.clear)
      outstanding = 1'b0;
    else begin
      if (dut.u_handshake.done) begin
        handshakes = handshakes + 1;
        if (!outstanding || capture_time < request_time)
          stale_handshakes = stale_handshakes + 1;
        outstanding = 1'b0;
      end
      if (dut.u_handshake.request && !dut.u_handshake.busy) begin
        outstanding  = 1'b1;
        request_time = $realtime;
      end
    end

  // Trace every training step
  always @(posedge clk) begin
    cycles <= cycles + 1;
    if (dut.u_sequencer.step_done) begin
      steps = steps + 1;
      if (dut.state == DESKEW_STATE)
        deskew_steps = deskew_steps + 1;
      if (trace_file != 0)
        $fdisplay(trace_file, "%0d %0d %0d %0d %h %h %h %h %h", steps, dut.state, strobe_code, trim,
                  deskew_code, dut.slip, dut.even_error, dut.odd_error, dut.errors);
    end
    if (cycles > cycle_limit) begin
      $fdisplay(result_file, "hang %0d", cycles);
      finish(1'b0);
    end
  end

  task automatic finish(input bit complete);
    $fdisplay(result_file, "cycles %0d", cycles);
    $fdisplay(result_file, "steps %0d", steps);
    $fdisplay(result_file, "strobe_steps %0d", strobe_steps);
    $fdisplay(result_file, "gate_violations %0d", gate_violations);
    $fdisplay(result_file, "handshakes %0d", handshakes);
    $fdisplay(result_file, "stale_handshakes %0d", stale_handshakes);
    $fdisplay(result_file, "misses %0d", failures);
    $fdisplay(result_file, "end %0d", complete);
    $fclose(result_file);
    if (trace_file != 0)
      $fclose(trace_file);
    $finish;
  endtask

  task automatic expect_true(input bit condition, input string what);
    if (!condition) begin
      failures = failures + 1;
      $fdisplay(result_file, "miss %s", what);
      $display("logic_tb: miss: %s", what);
    end
  endtask

  // Host port
  task automatic write_register(input logic [5:0] address, input logic [15:0] value);
    @(negedge clk);
    reg_address    = address;
    reg_write_data = value;
    reg_write      = 1'b1;
    @(negedge clk);
    reg_write = 1'b0;
  endtask

  task automatic read_register(input logic [5:0] address, output logic [15:0] value);
    @(negedge clk);
    reg_address = address;
    @(negedge clk);
    value = reg_read_data;
  endtask

  task automatic expect_register(input logic [5:0] address, input logic [15:0] value, input string what);
    logic [15:0] seen;
    read_register(address, seen);
    if (seen !== value)
      $display("logic_tb: register %h reads %h, expected %h", address, seen, value);
    expect_true(seen === value, what);
  endtask

  // Reset, program the short waits and start the link
  task automatic start_link(input logic [15:0] control);
    reset_n = 1'b0;
    repeat (4) @(posedge clk);
    reset_n = 1'b1;
    repeat (4) @(posedge clk);
    write_register(BIAS_WAIT, BENCH_BIAS_WAIT);
    write_register(TIMEOUT, BENCH_TIMEOUT);
    write_register(STEP, BENCH_STEP);
    write_register(HOLD, BENCH_HOLD);
    if (reference >= 0)
      write_register(REFERENCE, 16'(reference));
    write_register(CONTROL, control);
  endtask

  task automatic wait_link();
    @(posedge clk);
    while (!link_up && !link_error)
      @(posedge clk);
  endtask

  // Read state, cause, codes and slips, and hold the ports to the registers
  task automatic report_link(input string prefix);
    logic [15:0] value;
    read_register(STATUS, value);
    $fdisplay(result_file, "%sstate %0d", prefix, value[3:0]);
    $fdisplay(result_file, "%scause %0d", prefix, value[7:4]);
    $fdisplay(result_file, "%slane %0d", prefix, value[10:8]);
    read_register(STROBE, value);
    $fdisplay(result_file, "%sstrobe_code %0d", prefix, value[5:0]);
    $fdisplay(result_file, "%strim %0d", prefix, value[13:8]);
    expect_true(value[5:0] === strobe_code && value[13:8] === trim, "strobe register equals its port");
    for (int bit_index = 0; bit_index < 8; bit_index++) begin
      read_register(DESKEW + 6'(bit_index), value);
      $fdisplay(result_file, "%scode%0d %0d", prefix, bit_index, value[6:0]);
      $fdisplay(result_file, "%sslip%0d %0d", prefix, bit_index, value[11:8]);
      expect_true(value[6:0] === deskew_code[7*bit_index +: 7], "deskew register equals its port");
    end
  endtask

  // Check that every lane of the word carries the same PRBS7 bits
  task automatic check_words(input int count);
    logic [15:0] lane_word;
    logic [15:0] previous;
    logic [31:0] stream;
    int          apart;
    int          wrong;
    apart = 0;
    wrong = 0;
    previous = 'x;
    for (int n = 0; n < count; n++) begin
      @(negedge rdclk);
      lane_word = word[15:0];
      for (int lane = 1; lane < 8; lane++)
        if (word[16*lane +: 16] !== lane_word)
          apart = apart + 1;
      stream = {lane_word, previous};
      if (n > 0)
        for (int k = 0; k < 16; k++)
          if (stream[16 + k] !== (stream[10 + k] ^ stream[9 + k]))
            wrong = wrong + 1;
      previous = lane_word;
    end
    $fdisplay(result_file, "words %0d", count);
    $fdisplay(result_file, "lanes_apart %0d", apart);
    $fdisplay(result_file, "word_errors %0d", wrong);
  endtask

  // Scenarios
  task automatic train();
    start_link(ENABLE);
    wait_link();
    report_link("");
    if (link_up)
      check_words(24);
  endtask

  task automatic timeout_and_restart();
    start_link(ENABLE);
    wait (dut.state == DESKEW_STATE && deskew_steps >= lose_after);
    repeat (6) @(posedge clk);
    strobe_present = 1'b0;
    wait_link();
    report_link("first_");
    repeat (20) @(posedge clk);
    strobe_present = 1'b1;
    write_register(CONTROL, ENABLE | RESTART);
    wait (!link_error);
    wait_link();
    report_link("");
    if (link_up)
      check_words(24);
  endtask

  task automatic absent_strobe();
    longint entered;
    strobe_present = 1'b0;
    start_link(ENABLE);
    wait (dut.state == ALIVE);
    entered = cycles;
    wait_link();
    $fdisplay(result_file, "waited %0d", cycles - entered);
    expect_true(cycles - entered >= BENCH_TIMEOUT, "time-out not before its count");
    expect_true(cycles - entered <= BENCH_TIMEOUT + 8, "time-out within eight cycles of its count");
    report_link("");
  endtask

  // A deskew code at which both of a bit's samplers lie outside its eye
  function automatic int closed_code(input int bit_index);
    longint offset;
    bit     rise_in;
    bit     fall_in;
    for (int code = 0; code < 128; code++) begin
      sampler(longint'(strobe_rise[64*strobe_code + trim]), bit_index, 0, code, offset, rise_in);
      sampler(UI + longint'(strobe_fall[64*strobe_code + trim]), bit_index, 1, code, offset, fall_in);
      if (!rise_in && !fall_in)
        return code;
    end
    return -1;
  endfunction

  task automatic registers();
    logic [15:0] value;
    logic [5:0]  trained_code;
    logic [5:0]  trained_trim;
    logic [15:0] trained_deskew;
    int          errored;

    // Reset values
    reset_n = 1'b0;
    repeat (4) @(posedge clk);
    reset_n = 1'b1;
    repeat (4) @(posedge clk);
    expect_register(CONTROL, 16'h0000, "control resets to zero");
    expect_register(MODE, 16'h0000, "mode resets to long");
    expect_register(REFERENCE, 16'h0003, "reference resets to D3");
    expect_register(STATUS, 16'h0000, "status resets to idle");
    expect_register(STROBE, 16'h2020, "strobe resets to mid-range");
    expect_register(BIAS_WAIT, 16'd2048, "bias wait reset value");
    expect_register(TIMEOUT, 16'hffff, "time-out reset value");
    expect_register(STEP, 16'h4010, "step reset value");
    expect_register(HOLD, 16'h0008, "hold reset value");
    for (int bit_index = 0; bit_index < 8; bit_index++)
      expect_register(DESKEW + 6'(bit_index), 16'h0840, "deskew resets to mid-range");

    // Writes read back and reach the ports
    write_register(BIAS_WAIT, 16'h1234);
    expect_register(BIAS_WAIT, 16'h1234, "bias wait reads back");
    write_register(REFERENCE, 16'h0005);
    expect_register(REFERENCE, 16'h0005, "reference reads back");
    write_register(MODE, 16'h0051);
    expect_register(MODE, 16'h0051, "mode reads back");
    expect_true(mode === 2'd1 && slew === 3'd5, "mode and slew reach their ports");
    write_register(CONTROL, TRANSMIT);
    expect_true(driver_en === 1'b1 && termination_en === 1'b0, "driver enabled, termination off while idle");
    write_register(STROBE, 16'h2d11);
    repeat (4) @(posedge clk);
    expect_true(strobe_code === 6'd17 && trim === 6'd45, "strobe override applied while idle");
    expect_register(STATUS, 16'h0000, "strobe write no longer pending");
    write_register(DESKEW + 6'd2, 16'h0564);
    expect_true(deskew_code[14 +: 7] === 7'd100 && dut.slip[8 +: 4] === 4'd5, "deskew override reaches its port");
    expect_register(DESKEW + 6'd2, 16'h0564, "deskew override reads back");

    // Train, then move the strobe by one code and back through the gate
    write_register(MODE, 16'h0000);
    start_link(ENABLE);
    wait_link();
    expect_true(link_up === 1'b1, "link trains");
    expect_true(termination_en === 1'b1, "termination on in long mode");
    report_link("");
    read_register(STROBE, value);
    trained_code = value[5:0];
    trained_trim = value[13:8];
    write_register(STROBE, {2'd0, trained_trim, 2'd0, trained_code ^ 6'd1});
    repeat (40) @(posedge clk);
    expect_true(strobe_code === (trained_code ^ 6'd1), "strobe override applied in the run state");
    write_register(STROBE, {2'd0, trained_trim, 2'd0, trained_code});
    repeat (40) @(posedge clk);
    expect_true(strobe_code === trained_code && link_up === 1'b1, "strobe restored, link up");

    // Error counters: clean, then one lane moved out of its eye, then restored
    write_register(CONTROL, ENABLE | SAMPLE);
    repeat (30) @(posedge clk);
    write_register(CONTROL, ENABLE | SAMPLE);
    repeat (30) @(posedge clk);
    errored = 0;
    for (int bit_index = 0; bit_index < 8; bit_index++) begin
      read_register(ERRORS + 6'(bit_index), value);
      if (value !== 16'h0000)
        errored = errored + 1;
    end
    expect_true(errored == 0, "no errors counted on a trained link");
    bad_code = closed_code(bad_lane);
    expect_true(bad_code >= 0, "a closed deskew code exists");
    if (bad_code >= 0) begin
      read_register(DESKEW + 6'(bad_lane), trained_deskew);
      write_register(DESKEW + 6'(bad_lane), {trained_deskew[15:7], 7'(bad_code)});
      write_register(CONTROL, ENABLE | SAMPLE);
      repeat (30) @(posedge clk);
      write_register(CONTROL, ENABLE | SAMPLE);
      repeat (30) @(posedge clk);
      for (int bit_index = 0; bit_index < 8; bit_index++) begin
        read_register(ERRORS + 6'(bit_index), value);
        $fdisplay(result_file, "errors%0d %0d", bit_index, value[11:0]);
        if (bit_index == bad_lane)
          expect_true(value[11:0] > 0 && value[13:12] != 2'b00, "errors counted on the lane moved out of its eye");
        else
          expect_true(value === 16'h0000, "no errors on the other lanes");
      end
      write_register(DESKEW + 6'(bad_lane), trained_deskew);
    end

    // A manual bring-up keeps the written codes
    read_register(STROBE, value);
    trained_code = value[5:0];
    write_register(CONTROL, 16'h0000);
    write_register(CONTROL, ENABLE | MANUAL);
    wait_link();
    expect_true(link_up === 1'b1 && strobe_code === trained_code, "manual bring-up keeps the codes");
    check_words(24);

    // A mode change retrains
    write_register(MODE, 16'h0011);
    @(posedge clk);
    @(posedge clk);
    expect_true(link_up === 1'b0, "mode change leaves the run state");
    write_register(CONTROL, ENABLE);
    wait_link();
    expect_true(link_up === 1'b1 && mode === 2'd1 && slew === 3'd1, "link retrains in the new mode");

    // The termination-off mode retrains with the termination off
    expect_true(termination_en === 1'b1, "termination on in the terminated short mode");
    write_register(MODE, 16'h0002);
    @(posedge clk);
    @(posedge clk);
    expect_true(link_up === 1'b0, "change to the termination-off mode leaves the run state");
    expect_true(termination_en === 1'b0, "termination off in the termination-off mode");
    write_register(CONTROL, ENABLE);
    wait_link();
    expect_true(link_up === 1'b1 && mode === 2'd2 && slew === 3'd0 && termination_en === 1'b0,
                "link retrains in the termination-off mode");
    expect_register(MODE, 16'h0002, "termination-off mode and its slew code read back");
  endtask

  task automatic generator();
    reset_n = 1'b0;
    repeat (4) @(posedge clk);
    reset_n = 1'b1;
    for (int n = 0; n < 16; n++) begin
      @(negedge clk);
      for (int lane = 1; lane < 8; lane++)
        expect_true(prbs_word[16*lane +: 16] === prbs_word[15:0], "every lane carries the same bits");
      $fdisplay(result_file, "prbs %h", prbs_word[15:0]);
    end
  endtask

  // Load and check the tables, then run the scenario
  function automatic int unknown_entries(input int table_index);
    int count;
    count = 0;
    for (int n = 0; n < 4096; n++)
      case (table_index)
        0: if (n < 1024 && $isunknown(data_delay[n])) count++;
        1: if ($isunknown(strobe_rise[n])) count++;
        2: if ($isunknown(strobe_fall[n])) count++;
        default: if (n < 32 && $isunknown(eye[n])) count++;
      endcase
    return count;
  endfunction

  initial begin
    string names [0:3];
    int    bad;
    longint value;

    if (!$value$plusargs("result=%s", result_name)) begin
      $display("logic_tb: no +result file");
      $finish;
    end
    result_file = $fopen(result_name, "w");
    if (!$value$plusargs("tables=%s", tables))
      tables = "";
    if (!$value$plusargs("scenario=%s", scenario))
      scenario = "train";
    if ($value$plusargs("trace=%s", trace_name))
      trace_file = $fopen(trace_name, "w");
    void'($value$plusargs("seed=%d", random_state));
    void'($value$plusargs("reference=%d", reference));
    void'($value$plusargs("lose_after=%d", lose_after));
    void'($value$plusargs("bad_lane=%d", bad_lane));
    void'($value$plusargs("cycle_limit=%d", cycle_limit));
    for (int bit_index = 0; bit_index < 8; bit_index++) begin
      skew[bit_index] = 0;
      if ($value$plusargs($sformatf("skew%0d=%%d", bit_index), value))
        skew[bit_index] = value;
      $fdisplay(result_file, "skew%0d %0d", bit_index, skew[bit_index]);
    end

    names[0] = "data_delay";
    names[1] = "strobe_rise";
    names[2] = "strobe_fall";
    names[3] = "eye";
    $readmemh({tables, "/data_delay.hex"}, data_delay);
    $readmemh({tables, "/strobe_rise.hex"}, strobe_rise);
    $readmemh({tables, "/strobe_fall.hex"}, strobe_fall);
    $readmemh({tables, "/eye.hex"}, eye);
    bad = 0;
    for (int table_index = 0; table_index < 4; table_index++)
      if (unknown_entries(table_index) > 0) begin
        $fdisplay(result_file, "table_error %s %0d", names[table_index], unknown_entries(table_index));
        bad = bad + 1;
      end
    if (bad > 0)
      finish(1'b0);

    $fdisplay(result_file, "scenario %s", scenario);
    if (scenario == "train")
      train();
    else if (scenario == "timeout")
      timeout_and_restart();
    else if (scenario == "absent")
      absent_strobe();
    else if (scenario == "registers")
      registers();
    else if (scenario == "prbs")
      generator();
    else begin
      $fdisplay(result_file, "unknown_scenario %s", scenario);
      finish(1'b0);
    end
    finish(1'b1);
  end

endmodule
