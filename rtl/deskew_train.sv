// Per-bit deskew and lane alignment

module deskew_train (
  input  logic        clk,
  input  logic        reset,
  input  logic        start,
  input  logic        abort,
  input  logic        step_done,
  input  logic [7:0]  even_error,
  input  logic [7:0]  odd_error,
  input  logic [55:0] position,
  input  logic [2:0]  reference,
  output logic        request,
  output logic [7:0]  code_load,
  output logic [55:0] code_value,
  output logic [7:0]  slip_load,
  output logic [31:0] slip_value,
  output logic        aligning,
  output logic        done,
  output logic        fail,
  output logic [3:0]  cause,
  output logic [2:0]  lane
);

  localparam logic [2:0] IDLE        = 3'd0;
  localparam logic [2:0] SWEEP       = 3'd1;
  localparam logic [2:0] SWEEP_WAIT  = 3'd2;
  localparam logic [2:0] EVAL        = 3'd3;
  localparam logic [2:0] CENTRE_WAIT = 3'd4;
  localparam logic [2:0] ALIGN       = 3'd5;
  localparam logic [2:0] ALIGN_WAIT  = 3'd6;

  localparam logic [3:0] NO_EYE       = 4'd4;
  localparam logic [3:0] NO_ALIGNMENT = 4'd5;
  localparam logic [3:0] NO_CENTRE    = 4'd6;

  logic [2:0]  phase;
  logic [6:0]  sweep;
  logic [3:0]  slip_trial;
  logic [7:0]  lane_ok;
  logic [7:0]  was_open;
  logic [7:0]  failed;
  logic [7:0]  run_valid;
  logic [55:0] run_start;
  logic [7:0]  found;
  logic [55:0] centre;
  logic [7:0]  matched;
  logic [7:0]  same;
  logic [7:0]  now_matched;
  logic [7:0]  closing;
  logic [6:0]  last_open;
  logic [6:0]  reference_position;

  assign lane_ok            = ~(even_error | odd_error);
  assign last_open          = sweep - 7'd1;
  assign reference_position = position[7*reference +: 7];
  assign now_matched        = matched | (same & lane_ok);
  assign closing            = ~found & ~lane_ok & was_open & run_valid;
  assign code_value         = (phase == CENTRE_WAIT) ? centre : {8{sweep}};
  assign slip_value         = (phase == CENTRE_WAIT) ? {8{4'd8}} : {8{slip_trial}};

  for (genvar bit_index = 0; bit_index < 8; bit_index++) begin : g_same
    assign same[bit_index] = position[7*bit_index +: 7] == reference_position;
  end

  // Lowest lane of a set
  function automatic logic [2:0] first_lane(input logic [7:0] lanes);
    first_lane = '0;
    for (int bit_index = 7; bit_index >= 0; bit_index--)
      if (lanes[bit_index])
        first_lane = 3'(bit_index);
  endfunction

  always_ff @(posedge clk or posedge reset)
    if (reset) begin
      phase      <= IDLE;
      sweep      <= '0;
      slip_trial <= '0;
      was_open   <= '0;
      failed     <= '0;
      run_valid  <= '0;
      run_start  <= '0;
      found      <= '0;
      centre     <= '0;
      matched    <= '0;
      request    <= 1'b0;
      code_load  <= '0;
      slip_load  <= '0;
      aligning   <= 1'b0;
      done       <= 1'b0;
      fail       <= 1'b0;
      cause      <= '0;
      lane       <= '0;
    end else begin
      request   <= 1'b0;
      code_load <= '0;
      slip_load <= '0;
      done      <= 1'b0;
      fail      <= 1'b0;

      if (abort) begin
        phase    <= IDLE;
        aligning <= 1'b0;
      end else
        case (phase)
          IDLE:
            if (start) begin
              sweep    <= '0;
              was_open   <= '0;
              failed   <= '0;
              found    <= '0;
              aligning <= 1'b0;
              phase    <= SWEEP;
            end

          SWEEP: begin
            // Step every bit's code together, one code at a time
            code_load  <= 8'hff;
            request    <= 1'b1;
            phase      <= SWEEP_WAIT;
          end

          SWEEP_WAIT:
            if (step_done) begin
              // Take the first eye that opens and closes inside the range
              for (int bit_index = 0; bit_index < 8; bit_index++)
                if (!found[bit_index]) begin
                  if (lane_ok[bit_index] && !was_open[bit_index]) begin
                    run_start[7*bit_index +: 7] <= sweep;
                    run_valid[bit_index]        <= failed[bit_index];
                  end
                  if (closing[bit_index]) begin
                    found[bit_index]         <= 1'b1;
                    centre[7*bit_index +: 7] <= 7'((8'(run_start[7*bit_index +: 7]) + 8'(last_open)) >> 1);
                  end
                end
              was_open <= lane_ok;
              failed <= failed | ~lane_ok;

              // Stop once every bit has its eye
              if (sweep == 7'd127 || (found | closing) == 8'hff)
                phase <= EVAL;
              else begin
                sweep <= sweep + 7'd1;
                phase <= SWEEP;
              end
            end

          EVAL:
            if (found != 8'hff) begin
              cause <= NO_EYE;
              lane  <= first_lane(~found);
              fail  <= 1'b1;
              phase <= IDLE;
            end else begin
              // Set every centre with the slips at mid-range and measure once
              code_load  <= 8'hff;
              slip_load  <= 8'hff;
              request    <= 1'b1;
              phase      <= CENTRE_WAIT;
            end

          CENTRE_WAIT:
            if (step_done) begin
              if (lane_ok != 8'hff) begin
                cause <= NO_CENTRE;
                lane  <= first_lane(~lane_ok);
                fail  <= 1'b1;
                phase <= IDLE;
              end else begin
                matched    <= 8'd1 << reference;
                slip_trial <= '0;
                aligning   <= 1'b1;
                phase      <= ALIGN;
              end
            end

          ALIGN: begin
            // Move every lane still apart to the next slip
            slip_load  <= ~matched;
            request    <= 1'b1;
            phase      <= ALIGN_WAIT;
          end

          ALIGN_WAIT:
            if (step_done) begin
              matched <= now_matched;
              if (now_matched == 8'hff) begin
                aligning <= 1'b0;
                done     <= 1'b1;
                phase    <= IDLE;
              end else if (slip_trial == 4'd15) begin
                cause    <= NO_ALIGNMENT;
                lane     <= first_lane(~now_matched);
                aligning <= 1'b0;
                fail     <= 1'b1;
                phase    <= IDLE;
              end else begin
                slip_trial <= slip_trial + 4'd1;
                phase      <= ALIGN;
              end
            end

          default: phase <= IDLE;
        endcase
    end

endmodule
