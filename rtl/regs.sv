// Register block

module regs (
  input  logic        clk,
  input  logic        reset,

  // host port
  input  logic [5:0]  address,
  input  logic [15:0] write_data,
  input  logic        write,
  output logic [15:0] read_data,

  // control
  output logic        enable,
  output logic        restart,
  output logic        sample,
  output logic        manual,
  output logic        transmit,
  output logic [1:0]  mode,
  output logic [2:0]  slew,
  output logic [2:0]  reference,
  output logic [15:0] bias_wait,
  output logic [15:0] timeout,
  output logic [7:0]  settle,
  output logic [7:0]  window,
  output logic [7:0]  hold,

  // strobe code and trim
  output logic [5:0]  strobe_code,
  output logic [5:0]  trim,
  input  logic        strobe_load,
  input  logic [5:0]  load_code,
  input  logic [5:0]  load_trim,
  output logic        strobe_pending,
  output logic [5:0]  pending_code,
  output logic [5:0]  pending_trim,
  input  logic        pending_clear,

  // deskew codes and bit-slips
  output logic [55:0] deskew_code,
  output logic [31:0] slip,
  input  logic        preset,
  input  logic [7:0]  code_load,
  input  logic [55:0] code_value,
  input  logic [7:0]  slip_load,
  input  logic [31:0] slip_value,

  // status
  input  logic [3:0]  state,
  input  logic [3:0]  cause,
  input  logic [2:0]  lane,
  input  logic        sample_busy,
  input  logic [95:0] errors,
  input  logic [7:0]  even_error,
  input  logic [7:0]  odd_error,
  input  logic [55:0] position
);

  localparam logic [5:0] CONTROL   = 6'h00;
  localparam logic [5:0] MODE      = 6'h01;
  localparam logic [5:0] REFERENCE = 6'h02;
  localparam logic [5:0] STATUS    = 6'h03;
  localparam logic [5:0] STROBE    = 6'h04;
  localparam logic [5:0] BIAS_WAIT = 6'h05;
  localparam logic [5:0] TIMEOUT   = 6'h06;
  localparam logic [5:0] STEP      = 6'h07;
  localparam logic [5:0] HOLD      = 6'h08;

  logic [15:0] read_value;
  logic [2:0]  bank;
  logic [2:0]  row;

  assign bank = address[5:3];
  assign row  = address[2:0];

  // Host writes
  always_ff @(posedge clk or posedge reset)
    if (reset) begin
      enable         <= 1'b0;
      restart        <= 1'b0;
      sample         <= 1'b0;
      manual         <= 1'b0;
      transmit       <= 1'b0;
      mode           <= 2'd0;
      slew           <= 3'd0;
      reference      <= 3'd3;
      bias_wait      <= 16'd2048;
      timeout        <= 16'hffff;
      settle         <= 8'd16;
      window         <= 8'd64;
      hold           <= 8'd8;
      strobe_code    <= 6'd32;
      trim           <= 6'd32;
      strobe_pending <= 1'b0;
      pending_code   <= 6'd32;
      pending_trim   <= 6'd32;
    end else begin
      restart <= 1'b0;
      sample  <= 1'b0;
      if (pending_clear)
        strobe_pending <= 1'b0;

      if (write)
        case (address)
          CONTROL: begin
            enable   <= write_data[0];
            restart  <= write_data[1];
            sample   <= write_data[2];
            manual   <= write_data[3];
            transmit <= write_data[4];
          end
          MODE: begin
            mode    <= write_data[1:0];
            slew    <= write_data[6:4];
            restart <= 1'b1;
          end
          REFERENCE: reference <= write_data[2:0];
          STROBE: begin
            pending_code   <= write_data[5:0];
            pending_trim   <= write_data[13:8];
            strobe_pending <= 1'b1;
          end
          BIAS_WAIT: bias_wait <= write_data;
          TIMEOUT:   timeout <= write_data;
          STEP: begin
            settle <= write_data[7:0];
            window <= write_data[15:8];
          end
          HOLD: hold <= write_data[7:0];
          default: ;
        endcase

      // Move the strobe only when the sequencer says so
      if (strobe_load) begin
        strobe_code <= load_code;
        trim        <= load_trim;
      end
    end

  // Apply deskew and slip writes at once, with training loads taking priority
  for (genvar bit_index = 0; bit_index < 8; bit_index++) begin : g_codes
    logic chosen;

    assign chosen = write && address == 6'h10 + 6'(bit_index);

    always_ff @(posedge clk or posedge reset)
      if (reset) begin
        deskew_code[7*bit_index +: 7] <= 7'd64;
        slip[4*bit_index +: 4]        <= 4'd8;
      end else begin
        if (code_load[bit_index])
          deskew_code[7*bit_index +: 7] <= code_value[7*bit_index +: 7];
        else if (preset)
          deskew_code[7*bit_index +: 7] <= 7'd64;
        else if (chosen)
          deskew_code[7*bit_index +: 7] <= write_data[6:0];
        if (slip_load[bit_index])
          slip[4*bit_index +: 4] <= slip_value[4*bit_index +: 4];
        else if (preset)
          slip[4*bit_index +: 4] <= 4'd8;
        else if (chosen)
          slip[4*bit_index +: 4] <= write_data[11:8];
      end
  end

  // Select the addressed register
  always_comb begin
    read_value = '0;
    case (address)
      CONTROL:   read_value = {11'd0, transmit, manual, sample_busy, 1'b0, enable};
      MODE:      read_value = {9'd0, slew, 2'd0, mode};
      REFERENCE: read_value = {13'd0, reference};
      STATUS:    read_value = {3'd0, strobe_pending, 1'b0, lane, cause, state};
      STROBE:    read_value = {2'd0, trim, 2'd0, strobe_code};
      BIAS_WAIT: read_value = bias_wait;
      TIMEOUT:   read_value = timeout;
      STEP:      read_value = {window, settle};
      HOLD:      read_value = {8'd0, hold};
      default:
        case (bank)
          3'd2: read_value = {4'd0, slip[4*row +: 4], 1'b0, deskew_code[7*row +: 7]};
          3'd3: read_value = {2'd0, odd_error[row], even_error[row], errors[12*row +: 12]};
          3'd4: read_value = {9'd0, position[7*row +: 7]};
          default: read_value = '0;
        endcase
    endcase
  end

  // Register the read data
  always_ff @(posedge clk or posedge reset)
    if (reset)
      read_data <= '0;
    else
      read_data <= read_value;

endmodule
