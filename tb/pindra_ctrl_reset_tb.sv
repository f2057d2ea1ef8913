// Reset test of pindra_ctrl from unknown state: no output may be x or z once reset has reached it
`timescale 1ns / 1ps

module pindra_ctrl_reset_tb;

  localparam real PERIOD = 20.0;

  localparam int BEFORE_CLOCKS = 6;
  localparam int RESET_CLOCKS  = 4;
  localparam int AFTER_CLOCKS  = 440;

  // Reset reaches the sequencer through the two-flop synchroniser, so we allow it the
  // synchroniser's two rising edges after rst_n falls before any output must be known.
  localparam int SYNC_EDGES = 2;

  logic clk = 1'b0;
  always #(PERIOD / 2) clk = ~clk;

  // One copy sees x on every input before reset, the other sees them toggle.
  // Neither has an initial value anywhere. After reset the first copy keeps pd low and the
  // supply good, so it runs through both searches, and the second sees pd and sags now and then.
  logic       rst_unknown, cmp_unknown, pd_unknown, request_unknown, tcmp_unknown, supply_unknown;
  logic [1:0] gain_unknown;
  logic       rst_toggling, cmp_toggling, pd_toggling, request_toggling, tcmp_toggling;
  logic       supply_toggling;
  logic [1:0] gain_toggling;

  wire [1:0][5:0] trim, tune;
  wire [1:0][3:0] sel;
  wire [1:0]      cal, cmp_en, ready;
  wire [1:0]      pd_bias, bias_mask, tune_reset, tune_charge, tune_swap, tcmp_en;

  pindra_ctrl from_unknown (
    .clk(clk), .rst_n(rst_unknown), .cmp(cmp_unknown), .gain(gain_unknown),
    .pd(pd_unknown), .cal_req(request_unknown), .tcmp(tcmp_unknown), .supply_ok(supply_unknown),
    .trim(trim[0]), .cal(cal[0]), .cmp_en(cmp_en[0]), .sel(sel[0]), .ready(ready[0]),
    .tune(tune[0]), .pd_bias(pd_bias[0]), .bias_mask(bias_mask[0]), .tune_reset(tune_reset[0]),
    .tune_charge(tune_charge[0]), .tune_swap(tune_swap[0]), .tcmp_en(tcmp_en[0])
  );

  pindra_ctrl from_toggling (
    .clk(clk), .rst_n(rst_toggling), .cmp(cmp_toggling), .gain(gain_toggling),
    .pd(pd_toggling), .cal_req(request_toggling), .tcmp(tcmp_toggling), .supply_ok(supply_toggling),
    .trim(trim[1]), .cal(cal[1]), .cmp_en(cmp_en[1]), .sel(sel[1]), .ready(ready[1]),
    .tune(tune[1]), .pd_bias(pd_bias[1]), .bias_mask(bias_mask[1]), .tune_reset(tune_reset[1]),
    .tune_charge(tune_charge[1]), .tune_swap(tune_swap[1]), .tcmp_en(tcmp_en[1])
  );

  int unsigned state = 32'h2f6e_2b1d;

  function automatic int unsigned next_random();
    state ^= state << 13;
    state ^= state >> 17;
    state ^= state << 5;
    return state;
  endfunction

  int  unknown_outputs = 0;
  bit  checking = 1'b0;
  bit  inputs_known = 1'b0;

  // inputs
  always @(negedge clk) begin
    if (inputs_known) begin
      {cmp_unknown, gain_unknown, request_unknown, tcmp_unknown} <= 5'(next_random());
      pd_unknown <= 1'b0;
      {cmp_toggling, gain_toggling, request_toggling, tcmp_toggling} <= 5'(next_random());
      pd_toggling <= next_random() % 32 == 0;
      supply_unknown <= 1'b1;
      supply_toggling <= next_random() % 64 != 0;
    end else begin
      {cmp_unknown, gain_unknown, pd_unknown, request_unknown, tcmp_unknown, supply_unknown} <= 8'bxxxxxxxx;
      {cmp_toggling, gain_toggling, pd_toggling, request_toggling, tcmp_toggling, supply_toggling} <=
        8'(next_random());
    end
  end

  task automatic report(input int copy, input string name, input int clock);
    unknown_outputs++;
    if (unknown_outputs <= 10)
      $display("unknown: %s of copy %0d at rising edge %0d after rst_n fell", name, copy, clock);
  endtask

  int clock_count = SYNC_EDGES;

  always @(posedge clk) begin
    if (checking) begin
      #1;
      for (int copy = 0; copy < 2; copy++) begin
        if (^trim[copy]   === 1'bx) report(copy, "trim", clock_count);
        if (^cal[copy]    === 1'bx) report(copy, "cal", clock_count);
        if (^cmp_en[copy] === 1'bx) report(copy, "cmp_en", clock_count);
        if (^sel[copy]    === 1'bx) report(copy, "sel", clock_count);
        if (^ready[copy]  === 1'bx) report(copy, "ready", clock_count);
        if (^tune[copy]   === 1'bx) report(copy, "tune", clock_count);
        if (^pd_bias[copy]     === 1'bx) report(copy, "pd_bias", clock_count);
        if (^bias_mask[copy]   === 1'bx) report(copy, "bias_mask", clock_count);
        if (^tune_reset[copy]  === 1'bx) report(copy, "tune_reset", clock_count);
        if (^tune_charge[copy] === 1'bx) report(copy, "tune_charge", clock_count);
        if (^tune_swap[copy]   === 1'bx) report(copy, "tune_swap", clock_count);
        if (^tcmp_en[copy]     === 1'bx) report(copy, "tcmp_en", clock_count);
      end
      clock_count++;
    end
  end

  initial begin
    rst_unknown  = 1'bx;
    rst_toggling = 1'b1;
    repeat (BEFORE_CLOCKS) @(negedge clk);

    rst_unknown  = 1'b0;
    rst_toggling = 1'b0;
    inputs_known = 1'b1;
    repeat (SYNC_EDGES - 1) @(posedge clk);
    @(negedge clk) checking = 1'b1;

    repeat (RESET_CLOCKS - SYNC_EDGES) @(negedge clk);
    rst_unknown  = 1'b1;
    rst_toggling = 1'b1;
    repeat (AFTER_CLOCKS) @(negedge clk);

    $display("sar_reset: %0d clocks checked on two copies", clock_count);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
