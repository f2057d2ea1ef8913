// Self-checking bench of pindra_ctrl around a behavioural model of the trim loop
`timescale 1ns / 1ps

module pindra_ctrl_tb;

  parameter int unsigned SEED  = 32'h0051_7a2d;
  parameter int          CASES = 1200;

  localparam real PERIOD = 20.0;

  // loop model, in units of 1/2048 LSB referred to the input
  localparam int UNIT       = 2048;
  localparam int GAIN       = 24;
  localparam int SETTLE_NS  = 60;
  localparam int RANGE_LSB  = 48;
  localparam int COMP_LSB   = 3;

  // sequence, in rising edges counted from the release of rst_n
  localparam int SYNC_EDGES     = 2;
  localparam int POWER_UP_EDGES = 256;
  localparam int SETTLE_EDGES   = 4;
  localparam int BIT_EDGES      = 4;
  localparam int CAL_EDGE       = SYNC_EDGES + POWER_UP_EDGES;
  localparam int FIRST_DECISION = CAL_EDGE + SETTLE_EDGES + BIT_EDGES;
  localparam int READY_EDGE     = FIRST_DECISION + 5 * BIT_EDGES;
  localparam int LAST_EDGE      = READY_EDGE + 8;
  localparam logic [5:0] START_CODE = 6'b100000;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       cmp = 1'b0;
  logic [1:0] gain = 2'd0;
  wire  [5:0] trim;
  wire        cal, cmp_en, ready;
  wire  [3:0] sel;

  pindra_ctrl dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // random numbers
  int unsigned state = SEED;

  function automatic int unsigned next_random();
    state ^= state << 13;
    state ^= state >> 17;
    state ^= state << 5;
    return state;
  endfunction

  function automatic int uniform(input int low, input int high);
    return low + int'(next_random() % (high - low + 1));
  endfunction

  // loop model: DAC, half unit, settling, comparator
  int offset = 0;
  int comparator_offset = 0;
  int correction;
  int settled = 0;

  // Each bit steers its unit either way, so code c corrects by (2c - 63) half LSBs.
  // The half unit on while cal is high moves the null down by half an LSB.
  always_comb correction = (UNIT / 2) * (2 * int'(trim) - 63) - (cal === 1'b1 ? UNIT / 2 : 0);

  // The open-loop output follows the DAC after three clocks, modelled as a transport delay.
  always @(correction) settled <= #(SETTLE_NS) correction;

  // The comparator decides while clk is low and holds through the high phase.
  // Stopped, it drives cmp at random so that the logic must ignore it.
  always @(negedge clk) begin
    if (cmp_en === 1'b1) cmp <= comparator_offset - GAIN * (offset + settled) > 0;
    else                 cmp <= next_random() % 2;
  end

  // best code
  // The null code lies where the DAC cancels the input offset plus the comparator offset
  // referred to the input, and the best code is the nearest to it in 0..63. A tie (the null
  // exactly halfway between two codes) goes to the lower code, because the comparator reads an
  // exact zero as 0 and the bit is cleared. Distances are scaled by 2 GAIN UNIT to stay exact.
  function automatic int best_code(input int input_offset, input int comp_offset);
    longint scale, target, distance, nearest;
    int best;
    scale  = 2 * longint'(GAIN) * UNIT;
    target = longint'(63) * GAIN * UNIT - 2 * longint'(GAIN) * input_offset + 2 * longint'(comp_offset);
    best = 0;
    nearest = -1;
    for (int code = 0; code < 64; code++) begin
      distance = scale * code - target;
      if (distance < 0) distance = -distance;
      if (nearest < 0 || distance < nearest) begin
        nearest = distance;
        best = code;
      end
    end
    return best;
  endfunction

  function automatic logic [3:0] one_hot(input logic [1:0] code);
    return 4'b0001 << code;
  endfunction

  // failure counts
  typedef enum int {
    FINAL_CODE, POWER_UP, CAL_WINDOW, TAP, GAIN_BEFORE_READY, CMP_EN, READY, SEARCH,
    RESTART, GAIN_CHANGE, TRIM_HOLD, CHECKS
  } check_t;

  int    failures [CHECKS];
  string names    [CHECKS] = '{"final code", "power-up wait", "cal window", "0 dB tap",
                               "gain before ready", "cmp_en", "ready", "search order",
                               "restart", "gain change", "trim hold"};
  int    case_index;

  task automatic fail(input check_t check, input string detail);
    failures[check]++;
    if (failures[check] <= 5)
      $display("fail: %s, case %0d, %s", names[check], case_index, detail);
  endtask

  // one release of rst_n, checked edge by edge; stops early at stop_edge
  logic [5:0] expected;

  task automatic run_sequence(input int stop_edge);
    logic decided;
    int   bit_index;

    @(negedge clk) rst_n = 1'b1;
    expected  = START_CODE;
    bit_index = 5;

    for (int edge_count = 1; edge_count <= LAST_EDGE; edge_count++) begin
      @(posedge clk);
      decided = cmp;
      #1;

      if (edge_count >= FIRST_DECISION && edge_count <= READY_EDGE &&
          (edge_count - FIRST_DECISION) % BIT_EDGES == 0) begin
        expected[bit_index] = decided;
        if (bit_index > 0) expected[bit_index - 1] = 1'b1;
        bit_index--;
      end

      if (cal === 1'b1 && edge_count < CAL_EDGE)
        fail(POWER_UP, $sformatf("cal high at edge %0d", edge_count));
      if (cal !== (edge_count >= CAL_EDGE && edge_count < READY_EDGE))
        fail(CAL_WINDOW, $sformatf("cal %b at edge %0d", cal, edge_count));
      if (cmp_en !== 1'b0 && cal !== 1'b1)
        fail(CMP_EN, $sformatf("cmp_en %b with cal %b at edge %0d", cmp_en, cal, edge_count));
      if (ready !== (edge_count >= READY_EDGE))
        fail(READY, $sformatf("ready %b at edge %0d", ready, edge_count));
      if (trim !== expected)
        fail(SEARCH, $sformatf("trim %b, expected %b at edge %0d", trim, expected, edge_count));

      if (ready !== 1'b1 && sel !== 4'b0001) begin
        if (cal === 1'b1) fail(TAP, $sformatf("sel %b, gain %0d at edge %0d", sel, gain, edge_count));
        else fail(GAIN_BEFORE_READY, $sformatf("sel %b, gain %0d at edge %0d", sel, gain, edge_count));
      end
      if (ready === 1'b1 && sel !== one_hot(gain))
        fail(GAIN_CHANGE, $sformatf("sel %b for gain %0d at edge %0d", sel, gain, edge_count));

      if (edge_count == stop_edge) return;
    end
  endtask

  // gain pins at random until ready, so the 0 dB tap must be forced
  always @(negedge clk) if (ready !== 1'b1) gain <= next_random() % 4;

  task automatic calibrate(input int input_offset, input int comp_offset, input int reset_edge);
    int         best;
    logic [5:0] code;

    @(negedge clk) rst_n = 1'b0;
    offset = input_offset;
    comparator_offset = comp_offset;
    repeat (3) @(negedge clk);

    // a reset in the middle of the search must send the logic back to the start
    if (reset_edge > 0) begin
      run_sequence(reset_edge);
      @(negedge clk) rst_n = 1'b0;
      #1;
      if (cal !== 1'b0 || cmp_en !== 1'b0 || ready !== 1'b0 || trim !== START_CODE || sel !== 4'b0001)
        fail(RESTART, $sformatf("in reset from edge %0d: trim %b cal %b cmp_en %b ready %b sel %b",
                                reset_edge, trim, cal, cmp_en, ready, sel));
      repeat (3) @(negedge clk);
    end

    run_sequence(0);

    best = best_code(input_offset, comp_offset);
    if (trim !== 6'(best))
      fail(FINAL_CODE, $sformatf("offset %0d, comparator %0d: code %0d, best %0d",
                                 input_offset, comp_offset, trim, best));

    // gain changes in operation, every code at least once
    code = trim;
    for (int step = 0; step < 8; step++) begin
      @(negedge clk) gain = (step < 4) ? 2'(step + case_index) : 2'(next_random());
      @(posedge clk) #1;
      if (sel !== one_hot(gain))
        fail(GAIN_CHANGE, $sformatf("sel %b for gain %0d after ready", sel, gain));
      if (trim !== code || cal !== 1'b0 || cmp_en !== 1'b0 || ready !== 1'b1)
        fail(TRIM_HOLD, $sformatf("trim %b (was %b) cal %b cmp_en %b ready %b",
                                  trim, code, cal, cmp_en, ready));
    end
  endtask

  // fixed cases: ties and their neighbours at the middle and both ends, then far outside
  int fixed_offsets[$] = '{0, 1, -1, UNIT, UNIT - 1, UNIT + 1, -UNIT, -UNIT + 1, -UNIT - 1,
                           31 * UNIT, 32 * UNIT, 32 * UNIT - 1, -31 * UNIT, -32 * UNIT,
                           -32 * UNIT + 1, 64 * UNIT, -64 * UNIT, 1000 * UNIT, -1000 * UNIT};

  initial begin
    int total;
    int reset_edge;

    foreach (failures[i]) failures[i] = 0;
    if (state == 0) state = 1;
    repeat (2) @(negedge clk);

    case_index = 0;
    foreach (fixed_offsets[i]) begin
      calibrate(fixed_offsets[i], 0, 0);
      case_index++;
    end

    // random offsets over one and a half trim ranges, one case in eight reset mid-search
    repeat (CASES) begin
      reset_edge = (case_index % 8 == 0) ? uniform(CAL_EDGE, READY_EDGE - 1) : 0;
      calibrate(uniform(-RANGE_LSB * UNIT, RANGE_LSB * UNIT),
                uniform(-COMP_LSB * GAIN * UNIT, COMP_LSB * GAIN * UNIT), reset_edge);
      case_index++;
    end

    total = 0;
    foreach (failures[i]) begin
      $display("check %s: %0d failed", names[i], failures[i]);
      total += failures[i];
    end
    $display("sar_bench: %0d calibrations, seed %0d", case_index, SEED);
    $display("failures = %0d", total);
    $finish(0);
  end

endmodule
