// ============================================================================
// rate_search_tb.sv  Self-checking bench of rate_search on a channel model
// ============================================================================
//
// The channel model gives a detected rate of 100/s + 9/s per code below a
// crossing code x (held as x10, tenths of a code), so rate_hi is high below
// x. Each sample adds uniform noise of +-6.4/s from a fixed-seed LFSR. A
// reference of the search text runs beside the design and every output is
// compared at every clock. Inputs change and outputs are read on the
// falling edge, half a clock from the design's sampling edge.

`timescale 1us / 1ns

module rate_search_tb;

  localparam int PERIOD_US  = 10000;
  localparam int SEARCH_CLK = 2812;
  localparam int STEP_CLK   = 74;
  localparam int LOCK_CLK   = 64;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       start = 1'b0;
  logic       resume = 1'b0;
  logic       track = 1'b0;
  logic       rate_hi = 1'b0;
  logic [5:0] preset = 6'd12;
  logic [5:0] code;
  logic       busy;
  logic       done;

  int failures = 0;
  int case_fail;
  string case_name;

  rate_search dut (
    .clk, .rst_n, .start, .resume, .track, .preset, .rate_hi,
    .code, .busy, .done
  );

  always #(PERIOD_US / 2) clk = ~clk;

  // --------------------------------------------------------------------------
  // Channel model
  // --------------------------------------------------------------------------

  int          x10 = 273;
  logic [15:0] lfsr = 16'hACE1;
  int          noise;
  int          rate10;

  // Step the LFSR 16 times a sample so that samples are independent
  function automatic logic [15:0] lfsr_next(input logic [15:0] s);
    logic [15:0] v;
    v = s;
    repeat (16) v = v[0] ? ((v >> 1) ^ 16'hB400) : (v >> 1);
    return v;
  endfunction

  // Bench drives rate_hi itself while forced is set
  bit          forced = 0;

  always @(negedge clk) begin
    if (!forced) begin
      lfsr   = lfsr_next(lfsr);
      noise  = int'(lfsr[6:0]) - 64;
      rate10 = 1000 + 9 * (x10 - 10 * int'(code));
      rate_hi = (rate10 + noise) > 1000;
    end
  end

  // --------------------------------------------------------------------------
  // Reference of the search text
  // --------------------------------------------------------------------------

  localparam int M_SEARCH = 0, M_RESUME = 1, M_TRACK = 2;

  int r_lock, r_phase, r_count, r_step, r_sum, r_code, r_kept, r_mode;
  bit r_busy, r_done, r_hi_q;

  task automatic r_begin(input int mode, input int first_code);
    r_mode  = mode;
    r_code  = first_code;
    r_busy  = 1;
    r_done  = 0;
    r_phase = 0;
    r_count = 0;
    r_step  = 0;
    r_sum   = 0;
    r_kept  = 0;
  endtask

  function automatic int r_move(input int c, input bit high);
    if (high) return (c == 63) ? 63 : c + 1;
    return (c == 0) ? 0 : c - 1;
  endfunction

  always @(posedge clk or negedge rst_n) begin
    bit unlocked, high, sample;
    int bitn;
    if (!rst_n) begin
      r_hi_q = 0;
      r_lock = LOCK_CLK;
      r_busy = 0;
      r_done = 0;
      r_code = 0;
    end else begin
      sample = r_hi_q;
      r_hi_q = rate_hi;
      unlocked = (r_lock == 0);
      if (r_lock > 0) r_lock--;
      if (!r_busy) begin
        if (start && unlocked) r_begin(M_SEARCH, 32);
        else if (resume && unlocked) r_begin(M_RESUME, int'(preset));
        else if (track && r_done) r_begin(M_TRACK, r_code);
      end else begin
        if (r_phase >= 10) r_count += int'(sample);
        r_phase++;
        if (r_phase == STEP_CLK) begin
          high    = r_count > 32;
          r_phase = 0;
          r_count = 0;
          if (r_mode != M_SEARCH) begin
            r_code = r_move(r_code, high);
            r_busy = 0;
            r_done = 1;
          end else if (r_step < 6) begin
            bitn = 5 - r_step;
            if (high) r_kept |= 1 << bitn;
            r_code = (bitn > 0) ? (r_kept | (1 << (bitn - 1))) : r_kept;
          end else begin
            r_code = r_move(r_code, high);
            r_sum += r_code;
            if (r_step == 37) begin
              r_code = (r_sum + 16) >> 5;
              r_busy = 0;
              r_done = 1;
            end
          end
          r_step++;
        end
      end
    end
  end

  int ref_miss = 0;
  int ref_first = -1;

  always @(negedge clk) begin
    int exp_code;
    exp_code = (r_busy || r_done) ? r_code : int'(preset);
    if (rst_n === 1'b1 && r_lock < LOCK_CLK) begin
      if (code !== 6'(exp_code) || busy !== r_busy || done !== r_done) begin
        if (ref_miss == 0) begin
          $display("  reference differs at %0t us: code %0d/%0d busy %b/%b done %b/%b",
                   $time, code, exp_code, busy, r_busy, done, r_done);
        end
        ref_miss++;
      end
    end
  end

  // --------------------------------------------------------------------------
  // Checks
  // --------------------------------------------------------------------------

  task automatic begin_case(input string name);
    case_name = name;
    case_fail = 0;
  endtask

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      $display("  FAIL %s: %s", case_name, what);
      case_fail++;
    end
  endtask

  task automatic end_case();
    if (case_fail != 0) failures++;
    $display("case %-22s %s", case_name, (case_fail == 0) ? "pass" : "MISS");
  endtask

  task automatic clocks(input int n);
    repeat (n) @(negedge clk);
  endtask

  // Reset across two rising edges; the next rising edge is edge 1
  task automatic do_reset(input logic [5:0] p);
    @(negedge clk);
    start  = 0;
    resume = 0;
    track  = 0;
    preset = p;
    rst_n  = 0;
    #1;
    check(code === p && busy === 1'b0 && done === 1'b0, "outputs during reset");
    clocks(2);
    rst_n = 1;
  endtask

  // Wait out the lockout: edges 1 to 64
  task automatic wait_lockout();
    clocks(LOCK_CLK);
  endtask

  // Pulse an input on one edge and count clocks until busy falls
  task automatic run_op(input int which, output int n);
    if (which == M_SEARCH) start = 1;
    else resume = 1;
    clocks(1);
    start  = 0;
    resume = 0;
    n = 0;
    while (busy === 1'b1 && n < 4000) begin
      clocks(1);
      n++;
    end
  endtask

  // One resume step with rate_hi high on edges first..last after E0, and
  // on one more edge when extra is nonzero
  task automatic forced_step(input int first, input int last, input int extra);
    forced = 1;
    resume = 1;
    rate_hi = 0;
    clocks(1);
    resume = 0;
    for (int k = 1; k <= STEP_CLK; k++) begin
      rate_hi = (k >= first && k <= last) || (k == extra);
      clocks(1);
    end
    rate_hi = 0;
    forced = 0;
  endtask

  // One resume step with rate_hi high on edges first..last after E0, and
  // set to level 1 ns before (skew -1) or 1 ns after (skew +1) edge k
  task automatic skewed_step(input int first, input int last, input int k,
                             input int skew, input bit level);
    forced = 1;
    resume = 1;
    rate_hi = 0;
    clocks(1);
    resume = 0;
    for (int e = 1; e <= STEP_CLK; e++) begin
      rate_hi = (e >= first && e <= last);
      if (e == k && skew < 0) begin
        #(PERIOD_US / 2.0 - 0.001);
        rate_hi = level;
      end else if (e == k) begin
        @(posedge clk);
        #0.001;
        rate_hi = level;
      end
      clocks(1);
    end
    rate_hi = 0;
    forced = 0;
  endtask

  function automatic int abs_i(input int v);
    return (v < 0) ? -v : v;
  endfunction

  int n, c0, prev, moves_bad, round_x;
  int search_x10[4] = '{418, 85, 605, 17};

  initial begin
    // ------------------------------------------------------------------
    begin_case("reset_code");
    do_reset(6'd12);
    c0 = 0;
    repeat (LOCK_CLK + 10) begin
      clocks(1);
      if (code !== 6'd12 || busy !== 1'b0 || done !== 1'b0) c0++;
    end
    check(c0 == 0, $sformatf("%0d clocks with code != preset or flags set", c0));
    end_case();

    // ------------------------------------------------------------------
    begin_case("lockout_start");
    do_reset(6'd12);
    start = 1;
    c0 = 0;
    repeat (LOCK_CLK) begin
      clocks(1);
      if (busy !== 1'b0) c0++;
    end
    check(c0 == 0, $sformatf("busy on %0d lockout edges", c0));
    clocks(1);
    start = 0;
    check(busy === 1'b1 && code === 6'd32, "start not taken on edge 65");
    end_case();

    // ------------------------------------------------------------------
    begin_case("search_length");
    n = 1;
    while (busy === 1'b1 && n < 4000) begin
      clocks(1);
      n++;
    end
    n--;
    check(n == SEARCH_CLK, $sformatf("busy for %0d clocks", n));
    check(busy === 1'b0 && done === 1'b1, "busy low and done high at the end");
    round_x = (x10 + 5) / 10;
    check(abs_i(int'(code) - round_x) <= 1,
          $sformatf("code %0d against ideal %0d", code, round_x));
    $display("  search x = %0d.%0d: code %0d in %0d clocks", x10 / 10, x10 % 10, code, n);
    end_case();

    // ------------------------------------------------------------------
    begin_case("search_accuracy");
    for (int i = 0; i < 4; i++) begin
      x10 = search_x10[i];
      do_reset(6'd12);
      wait_lockout();
      run_op(M_SEARCH, n);
      round_x = (x10 + 5) / 10;
      check(n == SEARCH_CLK, $sformatf("x10 %0d: busy for %0d clocks", x10, n));
      check(abs_i(int'(code) - round_x) <= 1,
            $sformatf("x10 %0d: code %0d against ideal %0d", x10, code, round_x));
      $display("  search x = %0d.%0d: code %0d", x10 / 10, x10 % 10, code);
    end
    x10 = 273;
    end_case();

    // ------------------------------------------------------------------
    begin_case("lockout_resume");
    do_reset(6'd12);
    resume = 1;
    c0 = 0;
    repeat (LOCK_CLK) begin
      clocks(1);
      if (busy !== 1'b0) c0++;
    end
    check(c0 == 0, $sformatf("busy on %0d lockout edges", c0));
    clocks(1);
    resume = 0;
    check(busy === 1'b1 && code === 6'd12, "resume not taken on edge 65");
    n = 1;
    while (busy === 1'b1 && n < 4000) begin
      clocks(1);
      n++;
    end
    n--;
    check(n == STEP_CLK, $sformatf("busy for %0d clocks", n));
    end_case();

    // ------------------------------------------------------------------
    begin_case("resume_up");
    do_reset(6'd12);
    wait_lockout();
    run_op(M_RESUME, n);
    check(n == STEP_CLK, $sformatf("busy for %0d clocks", n));
    check(code === 6'd13 && done === 1'b1, $sformatf("code %0d, expected 13", code));
    end_case();

    begin_case("resume_down");
    do_reset(6'd40);
    wait_lockout();
    run_op(M_RESUME, n);
    check(n == STEP_CLK, $sformatf("busy for %0d clocks", n));
    check(code === 6'd39 && done === 1'b1, $sformatf("code %0d, expected 39", code));
    end_case();

    // Resume loads preset even after an operation has moved the code
    begin_case("resume_reloads_preset");
    run_op(M_RESUME, n);
    check(code === 6'd39, $sformatf("code %0d, expected 39", code));
    end_case();

    // ------------------------------------------------------------------
    // The rate_hi register samples on edges 10 to 73 after the begin edge
    begin_case("window_wait_and_32");
    do_reset(6'd20);
    wait_lockout();
    forced_step(1, 41, 74);
    check(busy === 1'b0 && code === 6'd19, $sformatf("code %0d, expected 19", code));
    end_case();

    begin_case("window_ends_and_33");
    do_reset(6'd20);
    wait_lockout();
    forced_step(10, 41, 73);
    check(busy === 1'b0 && code === 6'd21, $sformatf("code %0d, expected 21", code));
    end_case();

    begin_case("window_33_early");
    do_reset(6'd20);
    wait_lockout();
    forced_step(10, 42, 0);
    check(busy === 1'b0 && code === 6'd21, $sformatf("code %0d, expected 21", code));
    end_case();

    // rate_hi moves 1 ns either side of the window's first and last
    // sampling edges: a change before an edge is in that edge's sample
    begin_case("rate_hi_across_edge");
    do_reset(6'd20);
    wait_lockout();
    skewed_step(10, 41, 73, -1, 1'b1);
    check(code === 6'd21, $sformatf("rise before edge 73: code %0d, expected 21", code));
    do_reset(6'd20);
    wait_lockout();
    skewed_step(10, 41, 73, 1, 1'b1);
    check(code === 6'd19, $sformatf("rise after edge 73: code %0d, expected 19", code));
    do_reset(6'd20);
    wait_lockout();
    skewed_step(5, 42, 10, -1, 1'b0);
    check(code === 6'd19, $sformatf("fall before edge 10: code %0d, expected 19", code));
    do_reset(6'd20);
    wait_lockout();
    skewed_step(5, 42, 10, 1, 1'b0);
    check(code === 6'd21, $sformatf("fall after edge 10: code %0d, expected 21", code));
    end_case();

    // ------------------------------------------------------------------
    begin_case("track_needs_done");
    do_reset(6'd20);
    wait_lockout();
    track = 1;
    c0 = 0;
    repeat (2 * STEP_CLK) begin
      clocks(1);
      if (busy !== 1'b0 || code !== 6'd20) c0++;
    end
    track = 0;
    check(c0 == 0, $sformatf("%0d clocks busy or off preset with done low", c0));
    end_case();

    // ------------------------------------------------------------------
    begin_case("start_ignored_busy");
    do_reset(6'd20);
    wait_lockout();
    resume = 1;
    clocks(1);
    resume = 0;
    clocks(30);
    start = 1;
    clocks(1);
    start = 0;
    n = 31;
    while (busy === 1'b1 && n < 4000) begin
      clocks(1);
      n++;
    end
    check(n == STEP_CLK, $sformatf("busy for %0d clocks", n));
    check(code === 6'd21, $sformatf("code %0d, expected 21", code));
    end_case();

    // ------------------------------------------------------------------
    begin_case("track_step");
    x10 = 273;
    do_reset(6'd27);
    wait_lockout();
    run_op(M_RESUME, n);
    c0 = int'(code);
    x10 = 303;
    track = 1;
    moves_bad = 0;
    prev = c0;
    for (int s = 0; s < 10; s++) begin
      // Begin edge, then 74 clocks of the step
      clocks(1);
      if (busy !== 1'b1) moves_bad++;
      clocks(STEP_CLK);
      if (busy !== 1'b0 || done !== 1'b1) moves_bad++;
      if (abs_i(int'(code) - prev) != 1) moves_bad++;
      if (s < 3 && int'(code) != prev + 1) moves_bad++;
      prev = int'(code);
    end
    check(moves_bad == 0, $sformatf("%0d steps out of the 75-clock rhythm or not one code", moves_bad));
    check(abs_i(int'(code) - 30) <= 1, $sformatf("code %0d after the step to 30.3", code));
    $display("  track from %0d: code %0d after 10 steps", c0, code);
    track = 0;
    clocks(1);
    clocks(STEP_CLK * 2);
    check(busy === 1'b0, "tracking went on with track low");
    end_case();

    // ------------------------------------------------------------------
    begin_case("clamp_low");
    x10 = -100;
    do_reset(6'd12);
    wait_lockout();
    start = 1;
    clocks(1);
    start = 0;
    c0 = 0;
    n = 1;
    while (busy === 1'b1 && n < 4000) begin
      clocks(1);
      if (n >= 6 * STEP_CLK && busy === 1'b1 && code !== 6'd0) c0++;
      n++;
    end
    check(c0 == 0, $sformatf("%0d refinement clocks off code 0", c0));
    check(code === 6'd0, $sformatf("search ended at %0d", code));
    do_reset(6'd0);
    wait_lockout();
    run_op(M_RESUME, n);
    check(code === 6'd0, $sformatf("resume from 0 ended at %0d", code));
    end_case();

    begin_case("clamp_high");
    x10 = 800;
    do_reset(6'd12);
    wait_lockout();
    start = 1;
    clocks(1);
    start = 0;
    c0 = 0;
    n = 1;
    while (busy === 1'b1 && n < 4000) begin
      clocks(1);
      if (n >= 6 * STEP_CLK && busy === 1'b1 && code !== 6'd63) c0++;
      n++;
    end
    check(c0 == 0, $sformatf("%0d refinement clocks off code 63", c0));
    check(code === 6'd63, $sformatf("search ended at %0d", code));
    do_reset(6'd63);
    wait_lockout();
    run_op(M_RESUME, n);
    check(code === 6'd63, $sformatf("resume from 63 ended at %0d", code));
    x10 = 273;
    end_case();

    // ------------------------------------------------------------------
    begin_case("reference_match");
    check(ref_miss == 0, $sformatf("%0d clocks differ from the reference", ref_miss));
    end_case();

    $display("failures = %0d", failures);
    $finish;
  end

  // Hang guard: fail without a figure
  initial begin
    #(64'd200000 * PERIOD_US);
    $display("bench timed out");
    $fatal(1);
  end

endmodule
