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
  output logic [5:0] trim,
  output logic       done,
  output logic       fail
);

  localparam logic [2:0] IDLE  = 3'd0;
  localparam logic [2:0] STEP  = 3'd1;
  localparam logic [2:0] WAIT  = 3'd2;
  localparam logic [2:0] PAIR  = 3'd3;
  localparam logic [2:0] EVAL  = 3'd4;
  localparam logic [2:0] SOLVE = 3'd5;
  localparam logic [2:0] LAST  = 3'd6;

  // Runs kept for each sampler in one sweep, enough for the 3.1 UI of the slowest corner
  localparam int RUNS = 4;

  // Trims of the first two sweeps, a quarter of the range in from each end
  // At the end trims the two samplers' centres lie up to 27 ps apart at ss_hot before any offset,
  // and a gap over half a UI would pair each run with the wrong neighbour.
  localparam logic [5:0] TRIM_LOW  = 6'd16;
  localparam logic [5:0] TRIM_HIGH = 6'd48;

  logic [2:0] phase;
  logic [1:0] pass;

  // Each sampler's runs of passing codes in the current sweep
  // A run's fields sit at index side*RUNS + slot; a sampler's count at side*3
  logic [1:0]          was_ok;
  logic [1:0]          failed;
  logic [11:0]         open_start;
  logic [1:0]          open_known;
  logic [2*RUNS*6-1:0] run_start;
  logic [2*RUNS*6-1:0] run_end;
  logic [2*RUNS-1:0]   start_known;
  logic [2*RUNS-1:0]   end_known;
  logic [5:0]          runs;
  logic [1:0]          ok;
  logic [1:0]          closing;
  logic [2:0]          even_slot;
  logic [2:0]          odd_slot;
  logic [2:0]          best_even_slot;
  logic [2:0]          best_odd_slot;
  logic                meets;

  // Pair search over every even run against every odd run, then a compare a cycle later
  logic [4:0]         pair;
  logic [1:0]         even_index;
  logic [1:0]         odd_index;
  logic               starts_common;
  logic               ends_common;
  logic               candidate_valid;
  logic signed [8:0]  candidate_gap;
  logic               candidate_better;
  logic               taken_valid;
  logic signed [8:0]  taken_gap;
  logic               taken_both;
  logic [1:0]         taken_even;
  logic [1:0]         taken_odd;
  logic [8:0]         taken_size;
  logic               best_valid;
  logic signed [8:0]  best_gap;
  logic [8:0]         best_size;
  logic               best_both;
  logic [1:0]         best_even;
  logic [1:0]         best_odd;
  logic [6:0]         even_sum;
  logic [6:0]         odd_sum;
  logic               even_complete;
  logic               odd_complete;
  logic signed [10:0] quarter;
  logic [5:0]         centre_rounded;
  logic [5:0]         centre_code;

  // Trim solution
  logic signed [8:0]  gap_low;
  logic signed [9:0]  gap_change;
  logic signed [9:0]  slope;
  logic signed [15:0] residue;
  logic [15:0]        residue_size;
  logic [15:0]        smallest;
  logic [5:0]         trial;
  logic [5:0]         best_trim;

  assign ok      = {odd_ok, even_ok};
  assign closing = was_ok & (~ok | ((code == 6'd63) ? 2'b11 : 2'b00));

  // A whole run that closes on the other sampler's last whole run and overlaps it is a pair
  always_comb begin
    logic [2:0] other;
    logic [5:0] other_start;
    logic [5:0] other_end;
    meets = 1'b0;
    for (int side = 0; side < 2; side++) begin
      other       = 3'(RUNS * (1 - side)) + {1'b0, runs[3*(1 - side) +: 2] - 2'd1};
      other_start = run_start[6*other +: 6];
      other_end   = run_end[6*other +: 6];
      if (was_ok[side] && !ok[side] && open_known[side] && runs[3*(1 - side) +: 3] != 3'd0
          && start_known[other] && end_known[other]
          && open_start[6*side +: 6] <= other_end && other_start < code)
        meets = 1'b1;
    end
  end

  // Gap between a pair's centres in half codes, even less odd, from the edges both runs have
  assign even_index      = pair[3:2];
  assign odd_index       = pair[1:0];
  assign even_slot       = {1'b0, even_index};
  assign odd_slot        = 3'(RUNS) + {1'b0, odd_index};
  assign starts_common   = start_known[even_slot] && start_known[odd_slot];
  assign ends_common     = end_known[even_slot] && end_known[odd_slot];
  assign candidate_valid = !pair[4] && {1'b0, even_index} < runs[2:0] && {1'b0, odd_index} < runs[5:3]
                           && (starts_common || ends_common);
  always_comb begin
    logic signed [8:0] start_gap;
    logic signed [8:0] end_gap;
    start_gap = 9'(run_start[6*even_slot +: 6]) - 9'(run_start[6*odd_slot +: 6]);
    end_gap   = 9'(run_end[6*even_slot +: 6]) - 9'(run_end[6*odd_slot +: 6]);
    if (starts_common && ends_common)
      candidate_gap = start_gap + end_gap;
    else if (starts_common)
      candidate_gap = start_gap <<< 1;
    else
      candidate_gap = end_gap <<< 1;
  end
  // Compare the candidate taken on the cycle before against the best so far
  // The gap, the index mux and the compare do not fit one clk period at the slow corner, so the
  // candidate is registered between them and the search takes two more cycles.
  assign taken_size       = taken_gap[8] ? 9'(-taken_gap) : 9'(taken_gap);
  assign candidate_better = taken_valid
                            && (!best_valid || taken_size < best_size
                                || (taken_size == best_size && taken_both && !best_both));

  // Middle of the best pair in quarter codes, from a whole run where the pair has one
  assign best_even_slot = {1'b0, best_even};
  assign best_odd_slot  = 3'(RUNS) + {1'b0, best_odd};
  assign even_sum       = 7'(run_start[6*best_even_slot +: 6]) + 7'(run_end[6*best_even_slot +: 6]);
  assign odd_sum        = 7'(run_start[6*best_odd_slot +: 6]) + 7'(run_end[6*best_odd_slot +: 6]);
  assign even_complete  = start_known[best_even_slot] && end_known[best_even_slot];
  assign odd_complete   = start_known[best_odd_slot] && end_known[best_odd_slot];
  assign quarter        = even_complete && odd_complete ? 11'(even_sum) + 11'(odd_sum)
                        : even_complete ? (11'(even_sum) <<< 1) - 11'(best_gap)
                        : odd_complete  ? (11'(odd_sum) <<< 1) + 11'(best_gap)
                        : 11'(even_sum) + 11'(odd_sum);
  assign centre_rounded = quarter < 0 ? 6'd0 : quarter > 11'sd252 ? 6'd63 : 6'((quarter + 11'sd2) >>> 2);

  assign gap_change   = 10'(best_gap) - 10'(gap_low);
  assign residue_size = residue[15] ? 16'(-residue) : 16'(residue);

  always_ff @(posedge clk or posedge reset)
    if (reset) begin
      phase       <= IDLE;
      pass        <= '0;
      request     <= 1'b0;
      code        <= '0;
      trim        <= '0;
      done        <= 1'b0;
      fail        <= 1'b0;
      was_ok      <= '0;
      failed      <= '0;
      open_start  <= '0;
      open_known  <= '0;
      run_start   <= '0;
      run_end     <= '0;
      start_known <= '0;
      end_known   <= '0;
      runs        <= '0;
      pair        <= '0;
      taken_valid <= 1'b0;
      taken_gap   <= '0;
      taken_both  <= 1'b0;
      taken_even  <= '0;
      taken_odd   <= '0;
      best_valid  <= 1'b0;
      best_gap    <= '0;
      best_size   <= '0;
      best_both   <= 1'b0;
      best_even   <= '0;
      best_odd    <= '0;
      gap_low     <= '0;
      slope       <= '0;
      residue     <= '0;
      smallest    <= '0;
      trial       <= '0;
      best_trim   <= '0;
      centre_code <= '0;
    end else begin
      request     <= 1'b0;
      done        <= 1'b0;
      fail        <= 1'b0;
      centre_code <= centre_rounded;

      if (abort)
        phase <= IDLE;
      else
        case (phase)
          IDLE:
            if (start) begin
              pass  <= 2'd0;
              code  <= '0;
              trim  <= TRIM_LOW;
              phase <= STEP;
            end

          STEP: begin
            request <= 1'b1;
            phase   <= WAIT;
            if (code == 6'd0) begin
              was_ok <= '0;
              failed <= '0;
              runs   <= '0;
            end
          end

          WAIT:
            if (step_done) begin
              for (int side = 0; side < 2; side++) begin
                // Open a run; its start is an edge only after a failing code
                if (ok[side] && !was_ok[side]) begin
                  open_start[6*side +: 6] <= code;
                  open_known[side]        <= failed[side];
                end

                // Keep a run when it closes, or when the sweep ends inside it
                if (runs[3*side +: 3] < 3'(RUNS)) begin
                  if (closing[side]) begin
                    run_start[6*(RUNS*side + runs[3*side +: 2]) +: 6] <= open_start[6*side +: 6];
                    start_known[RUNS*side + runs[3*side +: 2]]        <= open_known[side];
                    run_end[6*(RUNS*side + runs[3*side +: 2]) +: 6]   <= ok[side] ? code : code - 6'd1;
                    end_known[RUNS*side + runs[3*side +: 2]]          <= !ok[side];
                    runs[3*side +: 3]                                 <= runs[3*side +: 3] + 3'd1;
                  end else if (ok[side] && code == 6'd63) begin
                    run_start[6*(RUNS*side + runs[3*side +: 2]) +: 6] <= code;
                    start_known[RUNS*side + runs[3*side +: 2]]        <= failed[side];
                    run_end[6*(RUNS*side + runs[3*side +: 2]) +: 6]   <= code;
                    end_known[RUNS*side + runs[3*side +: 2]]          <= 1'b0;
                    runs[3*side +: 3]                                 <= runs[3*side +: 3] + 3'd1;
                  end
                end
              end
              was_ok <= ok;
              failed <= failed | ~ok;

              // Stop at the first overlapping pair of whole runs, or at the last code
              if (code == 6'd63 || meets) begin
                pair        <= '0;
                taken_valid <= 1'b0;
                best_valid  <= 1'b0;
                phase       <= PAIR;
              end else begin
                code  <= code + 6'd1;
                phase <= STEP;
              end
            end

          PAIR: begin
            // Take the two runs closest in code, since the eye repeats every UI
            taken_valid <= candidate_valid;
            taken_gap   <= candidate_gap;
            taken_both  <= starts_common && ends_common;
            taken_even  <= even_index;
            taken_odd   <= odd_index;
            if (candidate_better) begin
              best_valid <= 1'b1;
              best_gap   <= taken_gap;
              best_size  <= taken_size;
              best_both  <= taken_both;
              best_even  <= taken_even;
              best_odd   <= taken_odd;
            end

            // Leave once the last compare has reached the best and the centre code
            pair <= pair + 5'd1;
            if (pair == 5'd17)
              phase <= EVAL;
          end

          EVAL:
            if (!best_valid) begin
              fail  <= 1'b1;
              phase <= IDLE;
            end else
              case (pass)
                2'd0: begin
                  // Sweep again at the upper trim
                  gap_low <= best_gap;
                  pass    <= 2'd1;
                  code    <= '0;
                  trim    <= TRIM_HIGH;
                  phase   <= STEP;
                end
                2'd1: begin
                  // Solve for the trim at which the two centres coincide
                  // The gap moves by slope over the 32 trims between the sweeps, so 32 times the gap
                  // at trial 0 is 32 gap_low less 16 slopes, and each trial adds one slope.
                  slope    <= gap_change;
                  residue  <= (16'(gap_low) <<< 5) - (16'(gap_change) <<< 4);
                  smallest <= 16'hffff;
                  trial    <= '0;
                  phase    <= SOLVE;
                end
                default: begin
                  // Centre the strobe between the two samplers' centres
                  code    <= centre_code;
                  request <= 1'b1;
                  phase   <= LAST;
                end
              endcase

          SOLVE: begin
            if (residue_size < smallest) begin
              smallest  <= residue_size;
              best_trim <= trial;
            end
            residue <= residue + 16'(slope);
            trial   <= trial + 6'd1;
            if (trial == 6'd63) begin
              pass  <= 2'd2;
              code  <= '0;
              trim  <= (residue_size < smallest) ? trial : best_trim;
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
