// Strobe centring on the reference bit

module strobe_centre (
  input  logic       clk,
  input  logic       reset,
  input  logic       start,
  input  logic       abort,
  input  logic       step_done,
  input  logic       even_ok,
  input  logic       odd_ok,
  output logic       request,
  output logic [5:0] code,
  output logic [3:0] trim,
  output logic       done,
  output logic       fail
);

  localparam logic [2:0] IDLE  = 3'd0;
  localparam logic [2:0] STEP  = 3'd1;
  localparam logic [2:0] WAIT  = 3'd2;
  localparam logic [2:0] EVAL  = 3'd3;
  localparam logic [2:0] SOLVE = 3'd4;
  localparam logic [2:0] LAST  = 3'd5;

  logic [2:0] phase;
  logic [1:0] pass;

  // first run open on both samplers, and each sampler's run that holds it
  logic       both_before;
  logic       both_failed;
  logic [5:0] both_run;
  logic       both_run_valid;
  logic       found;
  logic [5:0] both_start;
  logic [5:0] both_end;
  logic       both_complete;
  logic       even_before;
  logic       odd_before;
  logic       even_failed;
  logic       odd_failed;
  logic [5:0] even_run;
  logic [5:0] odd_run;
  logic       even_run_valid;
  logic       odd_run_valid;
  logic [5:0] even_start;
  logic [5:0] odd_start;
  logic       starts_valid;
  logic [5:0] even_end;
  logic [5:0] odd_end;
  logic       even_closed;
  logic       odd_closed;

  // edges of the run at the end of a sweep
  logic       seen;
  logic [5:0] eye_start;
  logic [5:0] eye_end;
  logic       eye_complete;
  logic [5:0] eye_even_start;
  logic [5:0] eye_odd_start;
  logic       eye_starts;
  logic       eye_ends;
  logic [6:0] even_sum;
  logic [6:0] odd_sum;

  // trim solution
  logic signed [7:0]  start_gap;
  logic signed [7:0]  end_gap;
  logic signed [7:0]  delta;
  logic signed [7:0]  delta_low;
  logic signed [8:0]  slope;
  logic signed [12:0] residue;
  logic [11:0]        best;
  logic [11:0]        residue_size;
  logic [3:0]         trial;
  logic [3:0]         best_trim;

  logic       both_ok;
  logic       closing;
  logic       finished;
  logic [5:0] previous_code;

  assign both_ok       = even_ok && odd_ok;
  assign previous_code = code - 6'd1;
  assign closing       = !found && !both_ok && both_before;
  assign finished      = closing ? (!even_ok && !odd_ok)
                                 : (found && (even_closed || !even_ok) && (odd_closed || !odd_ok));

  // Take the locked run, or the one still open at the last code
  assign seen           = found || both_before;
  assign eye_start      = found ? both_start : both_run;
  assign eye_end        = found ? both_end : 6'd63;
  assign eye_complete   = found && both_complete;
  assign eye_even_start = found ? even_start : even_run;
  assign eye_odd_start  = found ? odd_start : odd_run;
  assign eye_starts     = found ? starts_valid : (even_run_valid && odd_run_valid);
  assign eye_ends       = found && even_closed && odd_closed;
  assign even_sum       = 7'(eye_even_start) + 7'(even_end);
  assign odd_sum        = 7'(eye_odd_start) + 7'(odd_end);

  // Offset of the two samplers in half codes, from both edges where both were seen
  assign start_gap    = 8'(eye_even_start) - 8'(eye_odd_start);
  assign end_gap      = 8'(even_end) - 8'(odd_end);
  assign delta        = (eye_starts && eye_ends) ? start_gap + end_gap
                      : eye_starts ? start_gap <<< 1 : end_gap <<< 1;
  assign residue_size = residue[12] ? 12'(-residue) : residue[11:0];

  always_ff @(posedge clk or posedge reset)
    if (reset) begin
      phase          <= IDLE;
      pass           <= '0;
      request        <= 1'b0;
      code           <= '0;
      trim           <= '0;
      done           <= 1'b0;
      fail           <= 1'b0;
      both_before    <= 1'b0;
      both_failed    <= 1'b0;
      both_run       <= '0;
      both_run_valid <= 1'b0;
      found          <= 1'b0;
      both_start     <= '0;
      both_end       <= '0;
      both_complete  <= 1'b0;
      even_before    <= 1'b0;
      odd_before     <= 1'b0;
      even_failed    <= 1'b0;
      odd_failed     <= 1'b0;
      even_run       <= '0;
      odd_run        <= '0;
      even_run_valid <= 1'b0;
      odd_run_valid  <= 1'b0;
      even_start     <= '0;
      odd_start      <= '0;
      starts_valid   <= 1'b0;
      even_end       <= '0;
      odd_end        <= '0;
      even_closed    <= 1'b0;
      odd_closed     <= 1'b0;
      delta_low      <= '0;
      slope          <= '0;
      residue        <= '0;
      best           <= '0;
      trial          <= '0;
      best_trim      <= '0;
    end else begin
      request <= 1'b0;
      done    <= 1'b0;
      fail    <= 1'b0;

      if (abort)
        phase <= IDLE;
      else
        case (phase)
          IDLE:
            if (start) begin
              pass  <= 2'd0;
              code  <= '0;
              trim  <= 4'd0;
              phase <= STEP;
            end

          STEP: begin
            request <= 1'b1;
            phase   <= WAIT;
            if (code == 6'd0) begin
              both_before <= 1'b0;
              both_failed <= 1'b0;
              found       <= 1'b0;
              even_before <= 1'b0;
              odd_before  <= 1'b0;
              even_failed <= 1'b0;
              odd_failed  <= 1'b0;
              even_closed <= 1'b0;
              odd_closed  <= 1'b0;
            end
          end

          WAIT:
            if (step_done) begin
              // Lock the first run open on both samplers when it closes
              if (both_ok && !both_before) begin
                both_run       <= code;
                both_run_valid <= both_failed;
              end
              if (closing) begin
                found         <= 1'b1;
                both_start    <= both_run;
                both_end      <= previous_code;
                both_complete <= both_run_valid;
                even_start    <= even_run;
                odd_start     <= odd_run;
                starts_valid  <= even_run_valid && odd_run_valid;
                if (!even_ok) begin
                  even_end    <= previous_code;
                  even_closed <= 1'b1;
                end
                if (!odd_ok) begin
                  odd_end    <= previous_code;
                  odd_closed <= 1'b1;
                end
              end

              // Follow each sampler's own run to its end
              if (found && !even_ok && !even_closed) begin
                even_end    <= previous_code;
                even_closed <= 1'b1;
              end
              if (found && !odd_ok && !odd_closed) begin
                odd_end    <= previous_code;
                odd_closed <= 1'b1;
              end

              // Track where each sampler's run began, and whether a failing code came first
              if (even_ok && !even_before) begin
                even_run       <= code;
                even_run_valid <= even_failed;
              end
              if (odd_ok && !odd_before) begin
                odd_run       <= code;
                odd_run_valid <= odd_failed;
              end
              if (!both_ok)
                both_failed <= 1'b1;
              if (!even_ok)
                even_failed <= 1'b1;
              if (!odd_ok)
                odd_failed <= 1'b1;
              both_before <= both_ok;
              even_before <= even_ok;
              odd_before  <= odd_ok;

              // Stop once both samplers' runs have closed
              if (code == 6'd63 || finished)
                phase <= EVAL;
              else begin
                code  <= code + 6'd1;
                phase <= STEP;
              end
            end

          EVAL:
            if (!seen || (pass != 2'd2 && !eye_starts && !eye_ends)) begin
              fail  <= 1'b1;
              phase <= IDLE;
            end else
              case (pass)
                2'd0: begin
                  // Sweep again at the other end of the trim
                  delta_low <= delta;
                  pass      <= 2'd1;
                  code      <= '0;
                  trim      <= 4'd15;
                  phase     <= STEP;
                end
                2'd1: begin
                  // Solve for the trim at which both samplers' edges coincide
                  slope   <= 9'(delta) - 9'(delta_low);
                  residue <= (13'(delta_low) <<< 4) - 13'(delta_low);
                  best    <= 12'hfff;
                  trial   <= '0;
                  phase   <= SOLVE;
                end
                default: begin
                  // Centre the strobe in the run, between both samplers' centres where both were seen
                  if (eye_complete && eye_starts && eye_ends)
                    code <= 6'((9'(even_sum) + 9'(odd_sum) + 9'd2) >> 2);
                  else
                    code <= 6'((7'(eye_start) + 7'(eye_end)) >> 1);
                  request <= 1'b1;
                  phase   <= LAST;
                end
              endcase

          SOLVE: begin
            if (residue_size < best) begin
              best      <= residue_size;
              best_trim <= trial;
            end
            residue <= residue + 13'(slope);
            trial   <= trial + 4'd1;
            if (trial == 4'd15) begin
              pass  <= 2'd2;
              code  <= '0;
              trim  <= (residue_size < best) ? trial : best_trim;
              phase <= STEP;
            end
          end

          LAST:
            if (step_done) begin
              done  <= 1'b1;
              phase <= IDLE;
            end

          default: phase <= IDLE;
        endcase
    end

endmodule
