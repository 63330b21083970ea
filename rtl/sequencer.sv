// Bring-up sequencer

module sequencer (
  input  logic        clk,
  input  logic        reset,

  // control
  input  logic        enable,
  input  logic        restart,
  input  logic        manual,
  input  logic        sample,
  input  logic [15:0] bias_wait,
  input  logic [15:0] timeout,
  input  logic [7:0]  settle,
  input  logic [7:0]  window,
  input  logic [7:0]  hold,
  input  logic [2:0]  reference,
  input  logic        alive,

  // status handshake
  output logic        status_request,
  input  logic        status_done,

  // strobe code and trim
  input  logic        strobe_pending,
  input  logic [5:0]  pending_code,
  input  logic [5:0]  pending_trim,
  output logic        pending_clear,
  output logic        strobe_load,
  output logic [5:0]  load_code,
  output logic [5:0]  load_trim,
  output logic        preset,

  // training
  output logic        centre_start,
  input  logic        centre_request,
  input  logic [5:0]  centre_code,
  input  logic [5:0]  centre_trim,
  input  logic        centre_done,
  input  logic        centre_fail,
  output logic        deskew_start,
  input  logic        deskew_request,
  input  logic        deskew_aligning,
  input  logic        deskew_done,
  input  logic        deskew_fail,
  input  logic [3:0]  deskew_cause,
  input  logic [2:0]  deskew_lane,
  output logic        training,
  output logic        step_done,

  // analog controls and status
  output logic        gate,
  output logic        divider_reset,
  output logic        link_reset,
  output logic        bias_on,
  output logic        sample_busy,
  output logic [3:0]  state,
  output logic [3:0]  cause,
  output logic [2:0]  lane
);

  localparam logic [3:0] IDLE   = 4'd0;
  localparam logic [3:0] BIAS   = 4'd1;
  localparam logic [3:0] ALIVE  = 4'd2;
  localparam logic [3:0] OPEN   = 4'd3;
  localparam logic [3:0] CENTRE = 4'd4;
  localparam logic [3:0] DESKEW = 4'd5;
  localparam logic [3:0] ALIGN  = 4'd6;
  localparam logic [3:0] RUN    = 4'd7;
  localparam logic [3:0] ERROR  = 4'd8;

  localparam logic [3:0] NO_CAUSE      = 4'd0;
  localparam logic [3:0] NO_STROBE     = 4'd1;
  localparam logic [3:0] NO_WORD_CLOCK = 4'd2;
  localparam logic [3:0] NO_STROBE_EYE = 4'd3;

  localparam logic [2:0] STEP_IDLE   = 3'd0;
  localparam logic [2:0] STEP_CLOSE  = 3'd1;
  localparam logic [2:0] STEP_LOAD   = 3'd2;
  localparam logic [2:0] STEP_OPEN   = 3'd3;
  localparam logic [2:0] STEP_SETTLE = 3'd4;
  localparam logic [2:0] STEP_CLEAR  = 3'd5;
  localparam logic [2:0] STEP_WINDOW = 3'd6;
  localparam logic [2:0] STEP_SNAP   = 3'd7;

  // Cycles from closing the gate to loading the strobe, and from loading to opening
  localparam logic [15:0] GATE_WAIT = 16'd2;

  // Fewest cycles the divider stays held after the gate opens (16 strobe cycles)
  localparam logic [15:0] HOLD_LEAST = 16'd2;

  logic [3:0]  phase;
  logic [2:0]  step;
  logic        step_load;
  logic [15:0] count;
  logic [2:0]  alive_sync;
  logic [2:0]  edges;
  logic        alive_edge;
  logic [15:0] hold_cycles;

  assign alive_edge  = alive_sync[2] ^ alive_sync[1];
  assign hold_cycles = (16'(hold) < HOLD_LEAST) ? HOLD_LEAST : 16'(hold);
  assign state       = (phase == DESKEW && deskew_aligning) ? ALIGN : phase;
  assign training    = phase == CENTRE || phase == DESKEW;
  assign sample_busy = phase == RUN && step != STEP_IDLE;

  always_ff @(posedge clk or posedge reset)
    if (reset) begin
      phase          <= IDLE;
      step           <= STEP_IDLE;
      step_load      <= 1'b0;
      count          <= '0;
      alive_sync     <= '0;
      edges          <= '0;
      gate           <= 1'b0;
      divider_reset  <= 1'b1;
      link_reset     <= 1'b1;
      bias_on        <= 1'b0;
      cause          <= NO_CAUSE;
      lane           <= '0;
      status_request <= 1'b0;
      pending_clear  <= 1'b0;
      strobe_load    <= 1'b0;
      load_code      <= 6'd32;
      load_trim      <= 6'd32;
      preset         <= 1'b0;
      centre_start   <= 1'b0;
      deskew_start   <= 1'b0;
      step_done      <= 1'b0;
    end else begin
      status_request <= 1'b0;
      pending_clear  <= 1'b0;
      strobe_load    <= 1'b0;
      preset         <= 1'b0;
      centre_start   <= 1'b0;
      deskew_start   <= 1'b0;
      step_done      <= 1'b0;
      alive_sync     <= {alive_sync[1:0], alive};
      if (count != 16'hffff)
        count <= count + 16'd1;

      if (restart || (!enable && phase != IDLE)) begin
        // Drop everything and close the gate
        phase         <= IDLE;
        step          <= STEP_IDLE;
        gate          <= 1'b0;
        divider_reset <= 1'b1;
        link_reset    <= 1'b1;
        bias_on       <= 1'b0;
        cause         <= NO_CAUSE;
        lane          <= '0;
      end else begin
        case (phase)
          IDLE:
            // Move the strobe at once, since the gate is closed
            if (strobe_pending && !pending_clear) begin
              strobe_load   <= 1'b1;
              load_code     <= pending_code;
              load_trim     <= pending_trim;
              pending_clear <= 1'b1;
            end else if (enable) begin
              phase   <= BIAS;
              bias_on <= 1'b1;
              count   <= '0;
              preset  <= !manual;
            end

          BIAS:
            if (count >= bias_wait) begin
              phase <= ALIVE;
              count <= '0;
              edges <= '0;
            end

          ALIVE:
            if (alive_edge && edges == 3'd7) begin
              // Open the gate with the divider held
              phase      <= OPEN;
              link_reset <= 1'b0;
              step       <= STEP_CLOSE;
              step_load  <= 1'b0;
              count      <= '0;
            end else if (alive_edge)
              edges <= edges + 3'd1;
            else if (count >= timeout) begin
              phase <= ERROR;
              cause <= NO_STROBE;
            end

          OPEN:
            if (step_done)
              if (manual)
                phase <= RUN;
              else begin
                phase        <= CENTRE;
                centre_start <= 1'b1;
              end

          CENTRE:
            if (centre_fail) begin
              phase <= ERROR;
              cause <= NO_STROBE_EYE;
              lane  <= reference;
            end else if (centre_done) begin
              phase        <= DESKEW;
              deskew_start <= 1'b1;
            end else if (centre_request && step == STEP_IDLE) begin
              step          <= STEP_CLOSE;
              step_load     <= 1'b1;
              load_code     <= centre_code;
              load_trim     <= centre_trim;
              gate          <= 1'b0;
              divider_reset <= 1'b1;
              count         <= '0;
            end

          DESKEW:
            if (deskew_fail) begin
              phase <= ERROR;
              cause <= deskew_cause;
              lane  <= deskew_lane;
            end else if (deskew_done)
              phase <= RUN;
            else if (deskew_request && step == STEP_IDLE) begin
              step  <= STEP_SETTLE;
              count <= '0;
            end

          RUN:
            if (step == STEP_IDLE)
              if (strobe_pending) begin
                step          <= STEP_CLOSE;
                step_load     <= 1'b1;
                load_code     <= pending_code;
                load_trim     <= pending_trim;
                pending_clear <= 1'b1;
                gate          <= 1'b0;
                divider_reset <= 1'b1;
                count         <= '0;
              end else if (sample) begin
                step           <= STEP_SNAP;
                status_request <= 1'b1;
                count          <= '0;
              end

          default: ;
        endcase

        // Step engine: gate cycle, settle, clear the counts, count over the window
        case (step)
          STEP_CLOSE:
            if (count >= GATE_WAIT - 16'd1) begin
              strobe_load <= step_load;
              step        <= STEP_LOAD;
              count       <= '0;
            end

          STEP_LOAD:
            if (count >= GATE_WAIT) begin
              gate  <= 1'b1;
              step  <= STEP_OPEN;
              count <= '0;
            end

          STEP_OPEN:
            if (count >= hold_cycles) begin
              divider_reset <= 1'b0;
              step          <= STEP_SETTLE;
              count         <= '0;
            end

          STEP_SETTLE:
            if (count >= 16'(settle)) begin
              status_request <= 1'b1;
              step           <= STEP_CLEAR;
              count          <= '0;
            end

          STEP_CLEAR:
            if (status_done) begin
              step  <= STEP_WINDOW;
              count <= '0;
            end else if (count >= timeout) begin
              step          <= STEP_IDLE;
              phase         <= ERROR;
              cause         <= NO_WORD_CLOCK;
              gate          <= 1'b0;
              divider_reset <= 1'b1;
            end

          STEP_WINDOW:
            if (count >= 16'(window)) begin
              status_request <= 1'b1;
              step           <= STEP_SNAP;
              count          <= '0;
            end

          STEP_SNAP:
            if (status_done) begin
              step      <= STEP_IDLE;
              step_done <= 1'b1;
            end else if (count >= timeout) begin
              step          <= STEP_IDLE;
              phase         <= ERROR;
              cause         <= NO_WORD_CLOCK;
              gate          <= 1'b0;
              divider_reset <= 1'b1;
            end

          default: ;
        endcase

        // Keep the gate closed and the divider held in the error state
        if (phase == ERROR) begin
          gate          <= 1'b0;
          divider_reset <= 1'b1;
        end
      end
    end

endmodule
