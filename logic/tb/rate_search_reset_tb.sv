// ============================================================================
// rate_search_reset_tb.sv  Unknown outputs of rate_search after reset
// ============================================================================
//
// Every input is driven from time zero. Reset falls before the first clock
// edge and is held for two, and then start, resume, track and rate_hi are
// driven from a fixed-seed LFSR for 12000 clocks, enough for several
// searches. Each of the eight output bits is read on every falling edge
// from the first one under reset, and an output counts once if it is ever
// X or Z.

`timescale 1us / 1ns

module rate_search_reset_tb;

  localparam int PERIOD_US = 10000;
  localparam int RUN_CLK   = 12000;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       start = 1'b0;
  logic       resume = 1'b0;
  logic       track = 1'b0;
  logic       rate_hi = 1'b0;
  logic [5:0] preset = 6'd45;
  logic [5:0] code;
  logic       busy;
  logic       done;

  logic [7:0]  outs;
  logic [7:0]  unknown = '0;
  logic [15:0] lfsr = 16'h1D2B;
  int          checked = 0;
  int          ops = 0;

  rate_search dut (
    .clk, .rst_n, .start, .resume, .track, .preset, .rate_hi,
    .code, .busy, .done
  );

  always #(PERIOD_US / 2) clk = ~clk;

  assign outs = {code, busy, done};

  function automatic logic [15:0] lfsr_next(input logic [15:0] s);
    logic [15:0] v;
    v = s;
    repeat (16) v = v[0] ? ((v >> 1) ^ 16'hB400) : (v >> 1);
    return v;
  endfunction

  always @(posedge busy) ops++;

  initial begin
    // Reset before the first clock edge, so that no clock can set a flop
    // that its reset leaves out
    #1 rst_n = 1'b0;
    repeat (2) begin
      @(negedge clk);
      unknown |= mark(outs);
      checked++;
    end
    rst_n = 1'b1;

    // Random stimulus; start and resume about once in 256 clocks
    repeat (RUN_CLK) begin
      @(negedge clk);
      unknown |= mark(outs);
      checked++;
      lfsr    = lfsr_next(lfsr);
      rate_hi = lfsr[0];
      track   = lfsr[1];
      start   = lfsr[9:2] == 8'd0;
      resume  = lfsr[15:8] == 8'd1;
    end

    $display("clocks checked %0d, operations %0d", checked, ops);
    if (checked != RUN_CLK + 2 || ops == 0) begin
      $display("stimulus did not run as planned");
      $fatal(1);
    end
    for (int i = 7; i >= 0; i--)
      if (unknown[i]) $display("  unknown output bit %0d", i);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

  // One flag per output bit that is X or Z
  function automatic logic [7:0] mark(input logic [7:0] v);
    logic [7:0] m;
    for (int i = 0; i < 8; i++) m[i] = (v[i] !== 1'b0) && (v[i] !== 1'b1);
    return m;
  endfunction

endmodule
