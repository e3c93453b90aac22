// ============================================================================
// rate_search.sv  Threshold code search of the rate loop
// ============================================================================

module rate_search (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       resume,
  input  logic       track,
  input  logic [5:0] preset,
  input  logic       rate_hi,
  output logic [5:0] code,
  output logic       busy,
  output logic       done
);

  localparam int unsigned WAIT_CLK  = 10;
  localparam int unsigned STEP_CLK  = 74;
  localparam int unsigned MAJORITY  = 32;
  localparam int unsigned SAR_STEPS = 6;
  localparam int unsigned LAST_STEP = 37;

  typedef enum logic [1:0] {
    MODE_SEARCH = 2'd0,
    MODE_RESUME = 2'd1,
    MODE_TRACK  = 2'd2
  } mode_t;

  logic [6:0]  lock_q, lock_d;
  logic [6:0]  phase_q, phase_d;
  logic [6:0]  count_q, count_d;
  logic [5:0]  step_q, step_d;
  logic [10:0] sum_q, sum_d;
  logic [5:0]  code_q, code_d;
  mode_t       mode_q, mode_d;
  logic        busy_d, done_d;
  logic        rate_hi_q;

  logic        locked;
  logic        go_search, go_resume, go_track;
  logic        decide;
  logic        high;
  logic [6:0]  total;
  logic [5:0]  moved;
  logic [2:0]  sar_bit;
  logic [5:0]  kept;
  logic [5:0]  next_bit;
  logic [5:0]  mean;

  // Lockout after reset
  assign locked = ~lock_q[6];

  // Operation requests, in priority order
  assign go_search = start && !locked;
  assign go_resume = !start && resume && !locked;
  assign go_track  = !(go_search || go_resume) && track && done;

  // Window decision
  assign decide = busy && (phase_q == 7'(STEP_CLK - 1));
  assign total  = count_q + 7'(rate_hi_q);
  assign high   = total > 7'(MAJORITY);

  // Refinement move, clamped
  always_comb begin
    if (high)
      moved = (code_q == 6'd63) ? code_q : code_q + 6'd1;
    else
      moved = (code_q == 6'd0) ? code_q : code_q - 6'd1;
  end

  // Successive approximation
  assign sar_bit  = 3'(5 - step_q[2:0]);
  assign kept     = high ? code_q : (code_q & ~(6'd1 << sar_bit));
  assign next_bit = 6'd16 >> step_q[2:0];
  assign mean     = 6'((sum_q + 11'(moved) + 11'd16) >> 5);

  // Next state
  always_comb begin
    lock_d  = locked ? lock_q + 7'd1 : lock_q;
    phase_d = phase_q;
    count_d = count_q;
    step_d  = step_q;
    sum_d   = sum_q;
    code_d  = code_q;
    mode_d  = mode_q;
    busy_d  = busy;
    done_d  = done;

    if (!busy) begin
      if (go_search) begin
        mode_d = MODE_SEARCH;
        code_d = 6'd32;
      end else if (go_resume) begin
        mode_d = MODE_RESUME;
        code_d = preset;
      end else if (go_track) begin
        mode_d = MODE_TRACK;
      end
      if (go_search || go_resume || go_track) begin
        busy_d  = 1'b1;
        done_d  = 1'b0;
        phase_d = '0;
        count_d = '0;
        step_d  = '0;
        sum_d   = '0;
      end
    end else if (!decide) begin
      phase_d = phase_q + 7'd1;
      if (phase_q >= 7'(WAIT_CLK))
        count_d = total;
    end else begin
      phase_d = '0;
      count_d = '0;
      step_d  = step_q + 6'd1;
      if (mode_q != MODE_SEARCH) begin
        code_d = moved;
        busy_d = 1'b0;
        done_d = 1'b1;
      end else if (step_q < 6'(SAR_STEPS - 1)) begin
        code_d = kept | next_bit;
      end else if (step_q == 6'(SAR_STEPS - 1)) begin
        code_d = kept;
      end else if (step_q < 6'(LAST_STEP)) begin
        code_d = moved;
        sum_d  = sum_q + 11'(moved);
      end else begin
        // Rounded mean of the 32 refinement codes
        code_d = mean;
        busy_d = 1'b0;
        done_d = 1'b1;
      end
    end
  end

  // Register rate_hi once: it is asynchronous to clk, and an edge inside
  // the setup window could leave the window count half updated.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      rate_hi_q <= 1'b0;
    else
      rate_hi_q <= rate_hi;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lock_q  <= '0;
      phase_q <= '0;
      count_q <= '0;
      step_q  <= '0;
      sum_q   <= '0;
      code_q  <= '0;
      mode_q  <= MODE_SEARCH;
      busy    <= 1'b0;
      done    <= 1'b0;
    end else begin
      lock_q  <= lock_d;
      phase_q <= phase_d;
      count_q <= count_d;
      step_q  <= step_d;
      sum_q   <= sum_d;
      code_q  <= code_d;
      mode_q  <= mode_d;
      busy    <= busy_d;
      done    <= done_d;
    end
  end

  // Preset until the first operation begins
  assign code = (busy || done) ? code_q : preset;

endmodule
