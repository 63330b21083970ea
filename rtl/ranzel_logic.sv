// Ranzel logic top

module ranzel_logic (
  // host side
  input  logic         clk,
  input  logic         reset_n,
  input  logic [5:0]   reg_address,
  input  logic [15:0]  reg_write_data,
  input  logic         reg_write,
  output logic [15:0]  reg_read_data,
  output logic         link_up,
  output logic         link_error,
  output logic [127:0] prbs_word,

  // word clock side
  input  logic         rdclk,
  input  logic [63:0]  d,
  output logic [127:0] word,

  // analog blocks
  input  logic         alive,
  output logic [55:0]  deskew_code,
  output logic [5:0]   strobe_code,
  output logic [5:0]   trim,
  output logic         gate,
  output logic         divider_reset,
  output logic         termination_en,
  output logic         driver_en,
  output logic [1:0]   mode,
  output logic [2:0]   slew
);

  localparam logic [1:0] SHORT_UNTERMINATED = 2'd2;

  logic         clk_reset;
  logic         rd_reset;
  logic         link_reset;

  logic         enable;
  logic         restart;
  logic         sample;
  logic         manual;
  logic [2:0]   reference;
  logic [15:0]  bias_wait;
  logic [15:0]  timeout;
  logic [7:0]   settle;
  logic [7:0]   window_cycles;
  logic [7:0]   hold;
  logic         strobe_pending;
  logic [5:0]   pending_code;
  logic [5:0]   pending_trim;
  logic         pending_clear;
  logic         strobe_load;
  logic [5:0]   load_code;
  logic [5:0]   load_trim;
  logic         preset;
  logic [31:0]  slip;

  logic         status_request;
  logic         status_done;
  logic         capture;
  logic [255:0] window;
  logic [95:0]  errors;
  logic [7:0]   even_error;
  logic [7:0]   odd_error;
  logic [55:0]  position;

  logic         centre_start;
  logic         centre_request;
  logic [5:0]   centre_code;
  logic [5:0]   centre_trim;
  logic         centre_done;
  logic         centre_fail;
  logic         deskew_start;
  logic         deskew_request;
  logic         deskew_aligning;
  logic         deskew_done;
  logic         deskew_fail;
  logic [3:0]   deskew_cause;
  logic [2:0]   deskew_lane;
  logic [7:0]   code_load;
  logic [55:0]  code_value;
  logic [7:0]   slip_load;
  logic [31:0]  slip_value;
  logic         training;
  logic         step_done;
  logic         bias_on;
  logic         sample_busy;
  logic [3:0]   state;
  logic [3:0]   cause;
  logic [2:0]   lane;

  // Resets
  // The word clock side resets at once on the host reset or the link reset, and leaves reset on rdclk.
  reset_sync u_clk_reset (.clk(clk), .reset_in(!reset_n), .reset_out(clk_reset));
  reset_sync u_rd_reset (.clk(rdclk), .reset_in(!reset_n || link_reset), .reset_out(rd_reset));

  // Word clock side
  word_deser u_word_deser (
    .rdclk(rdclk), .reset(rd_reset), .d(d), .slip(slip), .window(window), .word(word)
  );

  for (genvar lane_index = 0; lane_index < 8; lane_index++) begin : g_check
    prbs_check u_prbs_check (
      .rdclk(rdclk), .reset(rd_reset),
      .window(window[32*lane_index +: 32]), .word(word[16*lane_index +: 16]), .capture(capture),
      .errors(errors[12*lane_index +: 12]), .even_error(even_error[lane_index]),
      .odd_error(odd_error[lane_index]), .position(position[7*lane_index +: 7])
    );
  end

  handshake u_handshake (
    .clk(clk), .reset(clk_reset), .clear(link_reset), .request(status_request), .busy(),
    .done(status_done), .rdclk(rdclk), .rd_reset(rd_reset), .capture(capture)
  );

  // Host clock side
  regs u_regs (
    .clk(clk), .reset(clk_reset),
    .address(reg_address), .write_data(reg_write_data), .write(reg_write), .read_data(reg_read_data),
    .enable(enable), .restart(restart), .sample(sample), .manual(manual), .transmit(driver_en),
    .mode(mode), .slew(slew), .reference(reference), .bias_wait(bias_wait), .timeout(timeout),
    .settle(settle), .window(window_cycles), .hold(hold),
    .strobe_code(strobe_code), .trim(trim), .strobe_load(strobe_load), .load_code(load_code),
    .load_trim(load_trim), .strobe_pending(strobe_pending), .pending_code(pending_code),
    .pending_trim(pending_trim), .pending_clear(pending_clear),
    .deskew_code(deskew_code), .slip(slip), .preset(preset), .code_load(code_load),
    .code_value(code_value), .slip_load(slip_load), .slip_value(slip_value),
    .state(state), .cause(cause), .lane(lane), .sample_busy(sample_busy), .errors(errors),
    .even_error(even_error), .odd_error(odd_error), .position(position)
  );

  sequencer u_sequencer (
    .clk(clk), .reset(clk_reset),
    .enable(enable), .restart(restart), .manual(manual), .sample(sample), .bias_wait(bias_wait),
    .timeout(timeout), .settle(settle), .window(window_cycles), .hold(hold), .reference(reference),
    .alive(alive),
    .status_request(status_request), .status_done(status_done),
    .strobe_pending(strobe_pending), .pending_code(pending_code), .pending_trim(pending_trim),
    .pending_clear(pending_clear), .strobe_load(strobe_load), .load_code(load_code),
    .load_trim(load_trim), .preset(preset),
    .centre_start(centre_start), .centre_request(centre_request), .centre_code(centre_code),
    .centre_trim(centre_trim), .centre_done(centre_done), .centre_fail(centre_fail),
    .deskew_start(deskew_start), .deskew_request(deskew_request), .deskew_aligning(deskew_aligning),
    .deskew_done(deskew_done), .deskew_fail(deskew_fail), .deskew_cause(deskew_cause),
    .deskew_lane(deskew_lane), .training(training), .step_done(step_done),
    .gate(gate), .divider_reset(divider_reset), .link_reset(link_reset), .bias_on(bias_on),
    .sample_busy(sample_busy), .state(state), .cause(cause), .lane(lane)
  );

  strobe_centre u_strobe_centre (
    .clk(clk), .reset(clk_reset), .start(centre_start), .abort(!training), .step_done(step_done),
    .even_ok(!even_error[reference]), .odd_ok(!odd_error[reference]),
    .request(centre_request), .code(centre_code), .trim(centre_trim),
    .done(centre_done), .fail(centre_fail)
  );

  deskew_train u_deskew_train (
    .clk(clk), .reset(clk_reset), .start(deskew_start), .abort(!training), .step_done(step_done),
    .even_error(even_error), .odd_error(odd_error), .position(position), .reference(reference),
    .request(deskew_request), .code_load(code_load), .code_value(code_value),
    .slip_load(slip_load), .slip_value(slip_value), .aligning(deskew_aligning),
    .done(deskew_done), .fail(deskew_fail), .cause(deskew_cause), .lane(deskew_lane)
  );

  prbs_gen u_prbs_gen (.clk(clk), .reset(clk_reset), .word(prbs_word));

  // Outputs to the host and the analog blocks
  assign termination_en = bias_on && mode != SHORT_UNTERMINATED;
  assign link_up        = state == 4'd7;
  assign link_error     = state == 4'd8;

endmodule
