// Self-checking bench of pindra_ctrl around behavioural models of the trim loop and the tuning replica
`timescale 1ns / 1ps

module pindra_ctrl_tb;

  parameter int unsigned SEED  = 32'h0051_7a2d;
  parameter int          CASES = 1000;

  localparam real PERIOD = 20.0;

  // trim loop model, in units of 1/2048 LSB referred to the input
  localparam int UNIT       = 2048;
  localparam int GAIN       = 24;
  localparam int SETTLE_NS  = 60;
  localparam int RANGE_LSB  = 48;
  localparam int COMP_LSB   = 3;

  // replica model: the capacitor is 70 bank steps plus the code, charged for two periods
  localparam real FIXED_STEPS = 70.0;
  localparam real CHARGE_NS   = 40.0;

  // sequence, in rising edges
  localparam int SYNC_EDGES      = 2;
  localparam int POWER_UP_EDGES  = 256;
  localparam int SUPPLY_EDGES    = 16;
  localparam int SETTLE_EDGES    = 4;
  localparam int BIT_EDGES       = 4;
  localparam int SEARCH_EDGES    = SETTLE_EDGES + 6 * BIT_EDGES;
  localparam int TRIAL_EDGES     = 6;
  localparam int PASS_EDGES      = 6 * TRIAL_EDGES;
  localparam int TUNING_EDGES    = 2 * PASS_EDGES + 1;
  localparam int MASK_EDGES      = 36;
  localparam int WAKE_EDGES      = 44;
  localparam logic [5:0] MID_CODE = 6'b100000;

  // limits the bench holds the logic to
  localparam real READY_LIMIT_NS = 1000.0;
  localparam real MASK_AFTER_NS  = 600.0;
  localparam real MASK_BEFORE_NS = 20.0;
  localparam int  STUCK_EDGES    = 2000;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       cmp = 1'b0;
  logic [1:0] gain = 2'd0;
  logic       pd = 1'b0;
  logic       cal_req = 1'b0;
  logic       tcmp = 1'b0;
  logic       supply_ok = 1'b1;
  wire  [5:0] trim, tune;
  wire        cal, cmp_en, ready;
  wire  [3:0] sel;
  wire        pd_bias, bias_mask, tune_reset, tune_charge, tune_swap, tcmp_en;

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

  // trim loop: DAC, half unit, settling, comparator
  int offset = 0;
  int comparator_offset = 0;
  int correction;
  int settled = 0;

  // Each bit steers its unit either way, so code c corrects by (2c - 63) half LSBs.
  // The half unit on while cal is high moves the null down by half an LSB.
  always_comb correction = (UNIT / 2) * (2 * int'(trim) - 63) - (cal === 1'b1 ? UNIT / 2 : 0);

  // The open-loop output follows the DAC after three clocks, modelled as a transport delay.
  always @(correction) settled <= #(SETTLE_NS) correction;

  // Both comparators decide while clk is low and hold through the high phase.
  // Stopped, they drive their outputs at random so that the logic must ignore them.
  real replica_charge = 0.0;
  real replica_level;

  always @(negedge clk) begin
    if (cmp_en === 1'b1) cmp <= comparator_offset - GAIN * (offset + settled) > 0;
    else                 cmp <= next_random() % 2;

    if (tcmp_en === 1'b1) tcmp <= replica_decision();
    else                  tcmp <= next_random() % 2;
  end

  // replica
  // The capacitor holds the charge of every period that tune_charge was high since
  // tune_reset last fell, and its voltage scales as that time over its bank steps.
  // Target and offset are in bank codes: the unswapped comparator trips at code
  // target + offset and the swapped one at target - offset.
  int  tune_target = 32;
  real tune_offset = 0.0;
  realtime charge_start;

  always @(posedge tune_charge) charge_start = $realtime;
  always @(negedge tune_charge) if (tune_reset !== 1'b1) replica_charge += $realtime - charge_start;
  always @(tune_reset) if (tune_reset === 1'b1) replica_charge = 0.0;

  function automatic bit replica_decision();
    real charge, code, above;
    charge = replica_charge + ((tune_charge === 1'b1) ? $realtime - charge_start : 0.0);
    code   = real'(tune);
    if (tune_swap === 1'b1) begin
      above = tune_target - tune_offset;
      return CHARGE_NS * (FIXED_STEPS + code) > charge * (FIXED_STEPS + above);
    end
    above = tune_target + tune_offset;
    return charge * (FIXED_STEPS + above) > CHARGE_NS * (FIXED_STEPS + code);
  endfunction

  // SAR over 0..63 that keeps a bit while the trial code is below the threshold
  function automatic int sar(input real threshold, input bit inclusive);
    int code, trial;
    code = 0;
    for (int b = 5; b >= 0; b--) begin
      trial = code | (1 << b);
      if (inclusive ? real'(trial) <= threshold : real'(trial) < threshold) code = trial;
    end
    return code;
  endfunction

  // best trim code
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
    TRIM_SEQUENCE, TUNE_SEQUENCE, CAL_SEQUENCE, READY_SEQUENCE, TAP, BIAS_SEQUENCE,
    STROBE_SEQUENCE, OFFSET_CODE, TUNE_CODE, TUNE_TARGET, OFFSET_CANCEL, READY_AFTER_PD,
    MASK_TIMING, QUIET_IN_PD, CODES_ACROSS_PD, RESTART, STUCK, COVERAGE, SEARCH_AT_LOW_SUPPLY, CHECKS
  } check_t;

  int    failures [CHECKS];
  string names    [CHECKS] = '{"trim sequence", "tune sequence", "cal and cmp_en", "ready",
                               "tap select", "pd_bias and bias_mask", "tuning strobes",
                               "final code", "final tune code", "tune within 1 of target",
                               "comparator offset cancelled", "ready after pd", "mask timing",
                               "analog off in pd", "codes across pd", "restart", "stuck",
                               "steps covered", "search below the supply-good level"};

  task automatic fail(input check_t check, input string detail);
    failures[check]++;
    if (failures[check] <= 5)
      $display("fail: %s at %0t ns, %s", names[check], $realtime, detail);
  endtask

  // reference sequence
  // A cycle model written from the interface: it follows the pins through their own
  // synchronisers and predicts every output after each rising edge.
  typedef enum int {M_RESET, M_WAIT, M_OFFSET, M_TUNING, M_READY, M_SLEEP, M_WAKE, M_SUPPLY} mode_t;

  mode_t      mode = M_RESET;
  int         step = 0;
  int         reset_edges = 0;
  logic [1:0] pd_seen = '0;
  logic [2:0] request_seen = '0;
  logic [1:0] supply_seen = '0;
  int         supply_count = 0;
  logic       waited = 1'b0, valid = 1'b0;
  logic [5:0] want_trim, want_tune, first_pass;
  logic       want_cal, want_ready, want_mask, want_pd_bias;
  logic       want_reset, want_charge, want_swap, want_tcmp_en;
  int         bit_index;
  int         calibrations = 0, tunings = 0, sleeps = 0, requests = 0, releases = 0, sags = 0;

  // coverage: the mode and step at which pd or a sag acted, and at which a request was ignored
  localparam int MODES = 8;
  bit pd_hits      [MODES][POWER_UP_EDGES + 1];
  bit request_hits [MODES][POWER_UP_EDGES + 1];
  bit sag_hits     [MODES][POWER_UP_EDGES + 1];

  task automatic reset_model();
    mode = M_RESET;
    step = 0;
    reset_edges = 0;
    pd_seen = '0;
    request_seen = '0;
    supply_seen = '0;
    supply_count = 0;
    waited = 1'b0;
    valid = 1'b0;
    want_trim = MID_CODE;
    want_tune = MID_CODE;
    want_cal = 1'b0;
    want_ready = 1'b0;
    want_mask = 1'b0;
    want_pd_bias = 1'b0;
    want_reset = 1'b0;
    want_charge = 1'b0;
    want_swap = 1'b0;
    want_tcmp_en = 1'b0;
    bit_index = 5;
  endtask

  task automatic start_search();
    mode = M_OFFSET;
    step = 0;
    want_trim = MID_CODE;
    want_cal = 1'b1;
    want_ready = 1'b0;
    valid = 1'b0;
    bit_index = 5;
  endtask

  // SAR step on a code: the decided bit, then the next bit set
  function automatic logic [5:0] decide(input logic [5:0] code, input int index, input logic value);
    logic [5:0] next;
    next = code;
    next[index] = value;
    if (index > 0) next[index - 1] = 1'b1;
    return next;
  endfunction

  // Searches that end on an edge are judged on the logic's codes just after it.
  bit offset_ended = 1'b0, tuning_ended = 1'b0;

  task automatic finish_offset();
    int best;
    best = best_code(offset, comparator_offset);
    calibrations++;
    if (trim !== 6'(best))
      fail(OFFSET_CODE, $sformatf("offset %0d, comparator %0d: code %0d, best %0d",
                                  offset, comparator_offset, trim, best));
  endtask

  task automatic finish_tuning();
    int first, second, expected;
    first    = sar(tune_target + tune_offset, 1'b0);
    second   = sar(tune_target - tune_offset, 1'b1);
    expected = (first + second + 1) >> 1;
    tunings++;
    if (tune !== 6'(expected))
      fail(TUNE_CODE, $sformatf("target %0d, offset %.4f: code %0d, expected %0d (passes %0d, %0d)",
                                tune_target, tune_offset, tune, expected, first, second));
    if (tune > tune_target + 1 || tune + 1 < tune_target)
      fail(TUNE_TARGET, $sformatf("target %0d, offset %.4f: code %0d", tune_target, tune_offset, tune));

    // with neither pass at an end of the bank the mean must land on the target exactly
    if (tune_target + tune_offset > 0.0 && tune_target + tune_offset < 64.0 &&
        tune_target - tune_offset > 0.0 && tune_target - tune_offset < 63.0 &&
        tune !== 6'(tune_target))
      fail(OFFSET_CANCEL, $sformatf("target %0d, offset %.4f: code %0d", tune_target, tune_offset, tune));
  endtask

  task automatic wait_for_supply();
    mode = M_SUPPLY;
    step = 0;
  endtask

  task automatic advance_model(input logic pd_pin, input logic request_pin, input logic supply_pin,
                               input logic cmp_now, input logic tcmp_now);
    logic  pd_now, request_now, supply_now, steady, decision, valid_before;
    mode_t previous;

    // the synchronised reset lets the sequencer run from the third edge
    if (mode == M_RESET) begin
      reset_edges++;
      if (reset_edges == SYNC_EDGES) begin
        mode = M_WAIT;
        step = 0;
      end
      return;
    end

    pd_now       = pd_seen[1];
    request_now  = request_seen[1] && !request_seen[2];
    supply_now   = supply_seen[1];
    steady       = supply_count == SUPPLY_EDGES;
    if (!supply_now)  supply_count = 0;
    else if (!steady) supply_count++;
    pd_seen      = {pd_seen[0], pd_pin};
    request_seen = {request_seen[1:0], request_pin};
    supply_seen  = {supply_seen[0], supply_pin};
    step++;
    previous = mode;
    valid_before = valid;
    if (step <= POWER_UP_EDGES) begin
      if (pd_now) pd_hits[previous][step] = 1'b1;
      if (!supply_now && !pd_now) sag_hits[previous][step] = 1'b1;
      if (request_now && !pd_now && previous != M_READY) request_hits[previous][step] = 1'b1;
    end

    case (mode)
      M_WAIT: if (step == POWER_UP_EDGES) begin
        waited = 1'b1;
        if (steady) start_search();
        else        wait_for_supply();
      end

      M_SUPPLY: if (steady) start_search();

      M_OFFSET: begin
        if (step > SETTLE_EDGES && (step - SETTLE_EDGES) % BIT_EDGES == 0) begin
          want_trim = decide(want_trim, bit_index, cmp_now);
          bit_index--;
        end
        if (step == SEARCH_EDGES) begin
          offset_ended = 1'b1;
          mode = M_TUNING;
          step = 0;
          want_cal = 1'b0;
          want_tune = MID_CODE;
          want_reset = 1'b1;
          bit_index = 5;
        end
      end

      M_TUNING: begin
        case (step % TRIAL_EDGES)
          2: begin
            want_reset = 1'b0;
            want_charge = 1'b1;
          end
          4: begin
            want_charge = 1'b0;
            want_tcmp_en = 1'b1;
          end
          0: begin
            decision = want_swap ? !tcmp_now : tcmp_now;
            want_tcmp_en = 1'b0;
            want_tune = decide(want_tune, bit_index, decision);
            bit_index--;
            if (step == PASS_EDGES) begin
              first_pass = want_tune;
              want_tune = MID_CODE;
              want_swap = 1'b1;
              bit_index = 5;
            end
            if (step == 2 * PASS_EDGES) want_swap = 1'b0;
            else                        want_reset = 1'b1;
          end
          default: ;
        endcase

        // the mean of the two passes, a clock after the last decision
        if (step == TUNING_EDGES) begin
          want_tune = 6'(({1'b0, first_pass} + {1'b0, want_tune} + 7'd1) >> 1);
          want_ready = 1'b1;
          valid = 1'b1;
          mode = M_READY;
          step = 0;
          tuning_ended = 1'b1;
        end
      end

      M_READY: if (request_now) begin
        requests++;
        start_search();
      end

      M_SLEEP: begin
        if (!supply_now) valid = 1'b0;
        if (step == 1) begin
          want_pd_bias = 1'b1;
        end else if (!pd_now) begin
          want_pd_bias = 1'b0;
          mode = M_WAKE;
          step = 0;
        end
      end

      M_WAKE: begin
        if (!supply_now) valid = 1'b0;
        if (step == MASK_EDGES) want_mask = 1'b0;
        if (step == WAKE_EDGES) begin
          if (valid_before) begin
            mode = M_READY;
            step = 0;
            want_ready = 1'b1;
          end else if (waited) begin
            wait_for_supply();
          end else begin
            mode = M_WAIT;
            step = 0;
          end
        end
      end

      default: ;
    endcase

    // a sag ends a search or the ready state, and the searches wait for the supply again
    if ((previous == M_OFFSET || previous == M_TUNING || previous == M_READY) && !supply_now) begin
      sags++;
      wait_for_supply();
      want_cal = 1'b0;
      want_ready = 1'b0;
      valid = 1'b0;
      want_reset = 1'b0;
      want_charge = 1'b0;
      want_swap = 1'b0;
      want_tcmp_en = 1'b0;
    end

    // power-down entry from any state but sleep
    if (pd_now && mode != M_SLEEP) begin
      sleeps++;
      mode = M_SLEEP;
      step = 0;
      want_mask = 1'b1;
      want_cal = 1'b0;
      want_ready = 1'b0;
      want_reset = 1'b0;
      want_charge = 1'b0;
      want_swap = 1'b0;
      want_tcmp_en = 1'b0;
    end
  endtask

  // edge by edge comparison with the model
  task automatic compare_outputs();
    if (offset_ended) finish_offset();
    if (tuning_ended) finish_tuning();
    offset_ended = 1'b0;
    tuning_ended = 1'b0;
    if (trim !== want_trim)
      fail(TRIM_SEQUENCE, $sformatf("trim %b, expected %b in mode %s step %0d", trim, want_trim, mode.name(), step));
    if (tune !== want_tune)
      fail(TUNE_SEQUENCE, $sformatf("tune %b, expected %b in mode %s step %0d", tune, want_tune, mode.name(), step));
    if (cal !== want_cal || cmp_en !== want_cal)
      fail(CAL_SEQUENCE, $sformatf("cal %b cmp_en %b, expected %b in mode %s step %0d",
                                   cal, cmp_en, want_cal, mode.name(), step));
    if (ready !== want_ready)
      fail(READY_SEQUENCE, $sformatf("ready %b, expected %b in mode %s step %0d", ready, want_ready, mode.name(), step));
    if (sel !== (want_ready ? one_hot(gain) : 4'b0001))
      fail(TAP, $sformatf("sel %b with gain %0d and ready %b", sel, gain, want_ready));
    if (pd_bias !== want_pd_bias || bias_mask !== want_mask)
      fail(BIAS_SEQUENCE, $sformatf("pd_bias %b bias_mask %b, expected %b %b in mode %s step %0d",
                                    pd_bias, bias_mask, want_pd_bias, want_mask, mode.name(), step));
    if ({tune_reset, tune_charge, tune_swap, tcmp_en} !== {want_reset, want_charge, want_swap, want_tcmp_en})
      fail(STROBE_SEQUENCE, $sformatf("reset charge swap tcmp_en %b%b%b%b, expected %b%b%b%b in mode %s step %0d",
                                      tune_reset, tune_charge, tune_swap, tcmp_en, want_reset,
                                      want_charge, want_swap, want_tcmp_en, mode.name(), step));
  endtask

  always @(posedge clk) begin
    logic pd_pin, request_pin, supply_pin, cmp_now, tcmp_now;
    pd_pin = pd;
    request_pin = cal_req;
    supply_pin = supply_ok;
    cmp_now = cmp;
    tcmp_now = tcmp;
    if (rst_n === 1'b1) advance_model(pd_pin, request_pin, supply_pin, cmp_now, tcmp_now);
    #1;
    if (rst_n === 1'b1) compare_outputs();
  end

  // gain pins at random on every falling edge, so every sequence sees them move
  always @(negedge clk) gain <= next_random() % 4;

  // checks in time, independent of the model
  realtime pd_fell_at = 0, pd_bias_fell_at = 0, mask_rose_at = 0;
  logic [5:0] held_trim, held_tune;
  bit   holding = 1'b0;

  always @(negedge rst_n) begin
    reset_model();
    holding = 1'b0;
  end

  always @(negedge pd) pd_fell_at = $realtime;

  // ready as it was before the edge that raised the mask, which also clears ready
  logic ready_before = 1'b0;

  always @(negedge clk) ready_before = ready;

  always @(posedge bias_mask) if (rst_n === 1'b1) begin
    mask_rose_at = $realtime;
    if (ready_before === 1'b1) begin
      holding = 1'b1;
      held_trim = trim;
      held_tune = tune;
    end
  end

  always @(posedge pd_bias) if (rst_n === 1'b1 && ($realtime - mask_rose_at < MASK_BEFORE_NS || bias_mask !== 1'b1))
    fail(MASK_TIMING, $sformatf("pd_bias rose %.1f ns after bias_mask", $realtime - mask_rose_at));

  always @(negedge pd_bias) if (rst_n === 1'b1) pd_bias_fell_at = $realtime;

  always @(negedge bias_mask) if (rst_n === 1'b1 && $realtime - pd_bias_fell_at < MASK_AFTER_NS)
    fail(MASK_TIMING, $sformatf("bias_mask fell %.1f ns after pd_bias", $realtime - pd_bias_fell_at));

  real ready_least = 1.0e9, ready_most = 0.0;

  always @(posedge ready) if (rst_n === 1'b1 && holding) begin
    holding = 1'b0;
    if ($realtime - pd_fell_at < ready_least) ready_least = $realtime - pd_fell_at;
    if ($realtime - pd_fell_at > ready_most)  ready_most = $realtime - pd_fell_at;
    if ($realtime - pd_fell_at > READY_LIMIT_NS)
      fail(READY_AFTER_PD, $sformatf("ready %.1f ns after pd fell", $realtime - pd_fell_at));
    if (trim !== held_trim || tune !== held_tune)
      fail(CODES_ACROSS_PD, $sformatf("trim %b tune %b, held %b %b", trim, tune, held_trim, held_tune));
  end

  // A search may start only if the supply-good pin was high at the SUPPLY_EDGES rising edges
  // before the last SYNC_EDGES, which is what the synchroniser has passed on.
  logic [SYNC_EDGES + SUPPLY_EDGES - 1:0] supply_history = '0;

  always @(posedge clk) supply_history = {supply_history, supply_ok === 1'b1};

  // Sampled after the edge, because the logic's two assignments to cal in one edge can
  // show the simulator a zero-width pulse.
  logic cal_before = 1'b0;

  always @(posedge clk) begin
    #1;
    if (rst_n === 1'b1 && cal === 1'b1 && cal_before !== 1'b1 && !(&supply_history[SYNC_EDGES +: SUPPLY_EDGES]))
      fail(SEARCH_AT_LOW_SUPPLY, $sformatf("cal rose with the supply-good pin at %b in %s step %0d",
                                           supply_history, mode.name(), step));
    cal_before = cal;
  end

  // A search interrupted by pd runs again, so the hold ends there.
  always @(posedge cal) holding = 1'b0;

  always @(posedge clk) if (rst_n === 1'b1) begin
    #1;
    if (pd_bias === 1'b1 && ({cal, cmp_en, ready, tune_reset, tune_charge, tcmp_en} !== 6'b0 || bias_mask !== 1'b1))
      fail(QUIET_IN_PD, $sformatf("cal %b cmp_en %b ready %b tune_reset %b tune_charge %b tcmp_en %b bias_mask %b",
                                  cal, cmp_en, ready, tune_reset, tune_charge, tcmp_en, bias_mask));
    if (holding && (trim !== held_trim || tune !== held_tune))
      fail(CODES_ACROSS_PD, $sformatf("trim %b tune %b while down, held %b %b", trim, tune, held_trim, held_tune));
  end

  // stimulus
  // Helpers are called just after a rising edge. A pin set then is sampled at the next edge
  // and acts on the third, so a pin set after the edge that takes the model to step s - 3
  // acts at step s.
  task automatic new_codes();
    offset = uniform(-RANGE_LSB * UNIT, RANGE_LSB * UNIT);
    comparator_offset = uniform(-COMP_LSB * GAIN * UNIT, COMP_LSB * GAIN * UNIT);
    tune_target = uniform(1, 62);

    // never a whole code, so no trial sits exactly on a threshold
    tune_offset = (uniform(0, 23) / 8.0 + 1.0 / 16.0) * (next_random() % 2 ? 1.0 : -1.0);
  endtask

  typedef enum int {PD_PIN, REQUEST_PIN, SUPPLY_PIN} pin_t;

  // pins move off the clock edges, at a random point in the period
  task automatic set_pin(input pin_t pin, input logic value);
    #(uniform(0, 8));
    case (pin)
      PD_PIN:      pd = value;
      REQUEST_PIN: cal_req = value;
      default:     supply_ok = value;
    endcase
  endtask

  // the supply below the supply-good level for a number of clocks
  task automatic sag(input int clocks);
    set_pin(SUPPLY_PIN, 1'b0);
    repeat (clocks) next_edge();
    set_pin(SUPPLY_PIN, 1'b1);
  endtask

  task automatic next_edge();
    @(posedge clk);
    #2;
  endtask

  task automatic pulse(input pin_t pin, input int clocks);
    set_pin(pin, 1'b1);
    repeat (clocks) next_edge();
    set_pin(pin, 1'b0);
  endtask

  // a request whose pin falls in the background, so the caller can go on counting edges
  int request_clocks = 0;

  always @(posedge clk) if (request_clocks > 0) begin
    request_clocks--;
    if (request_clocks == 0) begin
      #(2 + uniform(0, 16));
      cal_req = 1'b0;
    end
  end

  task automatic raise_request();
    wait (cal_req === 1'b0);
    set_pin(REQUEST_PIN, 1'b1);
    request_clocks = uniform(1, 6);
  endtask

  // steps below zero wait for any step
  task automatic wait_for(input mode_t wanted, input int wanted_step);
    int edges;
    edges = 0;
    while (!(mode == wanted && (wanted_step < 0 || step == wanted_step))) begin
      next_edge();
      edges++;
      if (edges > 4 * POWER_UP_EDGES + STUCK_EDGES) begin
        fail(STUCK, $sformatf("no %s step %0d, in %s step %0d", wanted.name(), wanted_step, mode.name(), step));
        return;
      end
    end
  endtask

  task automatic request_calibration(input bit fresh);
    wait_for(M_READY, -1);
    if (fresh) new_codes();
    raise_request();
    wait_for(M_OFFSET, 0);
  endtask

  // fixed trim cases: ties and their neighbours at the middle and both ends, then far outside
  int fixed_offsets[$] = '{0, 1, -1, UNIT, UNIT - 1, UNIT + 1, -UNIT, -UNIT + 1, -UNIT - 1,
                           31 * UNIT, 32 * UNIT, 32 * UNIT - 1, -31 * UNIT, -32 * UNIT,
                           -32 * UNIT + 1, 64 * UNIT, -64 * UNIT, 1000 * UNIT, -1000 * UNIT};

  task automatic check_coverage(input string pin, input mode_t covered, input int last);
    int count;
    count = 0;
    for (int s = 1; s <= last; s++) begin
      if (pin == "pd" ? pd_hits[covered][s] : pin == "sag" ? sag_hits[covered][s] : request_hits[covered][s]) count++;
      else fail(COVERAGE, $sformatf("%s never seen at step %0d of %s", pin, s, covered.name()));
    end
    $display("sar_bench: %s seen at %0d of %0d steps of %s", pin, count, last, covered.name());
  endtask

  initial begin
    int total, stop_edge, pd_edge;

    foreach (failures[i]) failures[i] = 0;
    if (state == 0) state = 1;
    reset_model();
    repeat (2) @(negedge clk);

    // a reset anywhere in the first sequence, pd or not, sends the logic back to the start
    repeat (24) begin
      new_codes();
      @(negedge clk) rst_n = 1'b1;
      releases++;
      stop_edge = uniform(1, SYNC_EDGES + POWER_UP_EDGES + SEARCH_EDGES + TUNING_EDGES + 4);
      pd_edge = (next_random() % 3 == 0) ? uniform(1, stop_edge) : stop_edge + 1;
      for (int k = 1; k <= stop_edge; k++) begin
        next_edge();
        if (k == pd_edge) set_pin(PD_PIN, 1'b1);
      end
      @(negedge clk) rst_n = 1'b0;
      #1;
      if ({cal, cmp_en, ready, pd_bias, bias_mask, tune_reset, tune_charge, tune_swap, tcmp_en} !== 9'b0 ||
          trim !== MID_CODE || tune !== MID_CODE || sel !== 4'b0001)
        fail(RESTART, $sformatf("in reset after %0d edges: trim %b tune %b cal %b ready %b pd_bias %b mask %b",
                                stop_edge, trim, tune, cal, ready, pd_bias, bias_mask));
      pd = 1'b0;
      repeat (3) @(negedge clk);
    end

    // from here on rst_n stays high, and the first release comes with pd high
    new_codes();
    pd = 1'b1;
    @(negedge clk) rst_n = 1'b1;
    releases++;
    repeat (4) next_edge();
    set_pin(PD_PIN, 1'b0);

    // pd at every step of the power-up wait, each wake starting the wait again, with a
    // request at a random point that the wait must ignore
    for (int s = 0; s <= POWER_UP_EDGES; s++) begin
      if (s < 3) wait_for(M_WAKE, WAKE_EDGES + s - 3);
      else       wait_for(M_WAIT, s - 3);
      if (s % 2 == 0) raise_request();
      pulse(PD_PIN, uniform(1, 12));
      wait_for(M_SLEEP, -1);
    end
    wait_for(M_READY, -1);

    // pd again at every step of the wake time. A pulse of two edges or more on pd keeps
    // pd_bias high until the pin's fall has passed the synchroniser, so the wake starts on
    // the third edge after the fall.
    for (int gap = 1; gap <= WAKE_EDGES + 3; gap++) begin
      wait_for(M_READY, -1);
      pulse(PD_PIN, uniform(2, 12));
      repeat (gap - 1) next_edge();
      pulse(PD_PIN, uniform(1, 12));
    end

    // pd at every step of a requested offset search and of the tuning, then a request at
    // the same step of the search that runs again after the wake, which must be ignored
    for (int s = 0; s <= SEARCH_EDGES + TUNING_EDGES; s++) begin
      wait_for(M_READY, -1);
      new_codes();
      raise_request();
      repeat (s) next_edge();
      pulse(PD_PIN, uniform(2, 12));
      repeat (WAKE_EDGES + s) next_edge();
      pulse(REQUEST_PIN, 1);
    end

    // a second request at every step of both searches, which must be ignored
    for (int s = 2; s <= SEARCH_EDGES + TUNING_EDGES + 1; s++) begin
      wait_for(M_READY, -1);
      repeat (3) next_edge();
      new_codes();
      pulse(REQUEST_PIN, 1);
      repeat (s - 1) next_edge();
      pulse(REQUEST_PIN, uniform(1, 6));
    end

    // a request at every step of the wake, which must be ignored too
    for (int s = 1; s <= WAKE_EDGES; s++) begin
      wait_for(M_READY, -1);
      pulse(PD_PIN, uniform(2, 12));
      repeat (s) next_edge();
      pulse(REQUEST_PIN, uniform(1, 6));
    end

    // pd and a request together
    repeat (16) begin
      wait_for(M_READY, -1);
      fork
        pulse(PD_PIN, uniform(1, 12));
        pulse(REQUEST_PIN, uniform(1, 12));
      join
    end

    // the fixed trim cases, then random calibrations on request
    foreach (fixed_offsets[i]) begin
      wait_for(M_READY, -1);
      new_codes();
      offset = fixed_offsets[i];
      comparator_offset = 0;
      request_calibration(1'b0);
    end
    repeat (CASES) request_calibration(1'b1);

    // pd and requests at random times
    repeat (200) begin
      wait_for(M_READY, -1);
      new_codes();
      stop_edge = uniform(0, 150);
      fork
        pulse(REQUEST_PIN, uniform(1, 8));
        begin
          repeat (stop_edge) next_edge();
          pulse(PD_PIN, uniform(1, 60));
        end
      join
    end
    wait_for(M_READY, -1);

    // a sag at every step of a requested offset search and of the tuning
    for (int s = 0; s <= SEARCH_EDGES + TUNING_EDGES; s++) begin
      wait_for(M_READY, -1);
      new_codes();
      raise_request();
      repeat (s) next_edge();
      sag(uniform(1, 12));
    end

    // sags while ready, while down and at every step of the wake
    repeat (16) begin
      wait_for(M_READY, -1);
      new_codes();
      sag(uniform(1, 40));
    end
    for (int s = 1; s <= WAKE_EDGES; s++) begin
      wait_for(M_READY, -1);
      new_codes();
      pulse(PD_PIN, uniform(2, 12));
      repeat (s) next_edge();
      sag(uniform(1, 6));
    end

    // a supply that hovers at the level: runs of good supply shorter than the count
    repeat (8) begin
      wait_for(M_READY, -1);
      new_codes();
      repeat (12) begin
        sag(uniform(1, 4));
        repeat (uniform(0, SUPPLY_EDGES - 4)) next_edge();
      end
    end

    // power-up on a supply that stalls below the level long after the wait
    wait_for(M_READY, -1);
    @(negedge clk) rst_n = 1'b0;
    supply_ok = 1'b0;
    repeat (3) @(negedge clk);
    new_codes();
    rst_n = 1'b1;
    releases++;
    repeat (SYNC_EDGES + POWER_UP_EDGES + 600) next_edge();
    if (ready !== 1'b0 || cal !== 1'b0)
      fail(SEARCH_AT_LOW_SUPPLY, $sformatf("ready %b cal %b with the supply stalled", ready, cal));
    set_pin(SUPPLY_PIN, 1'b1);
    wait_for(M_READY, -1);

    // every step of each sequence must have seen pd, and of the searches and the wake a request
    check_coverage("pd", M_WAIT, POWER_UP_EDGES);
    check_coverage("pd", M_OFFSET, SEARCH_EDGES);
    check_coverage("pd", M_TUNING, TUNING_EDGES);
    check_coverage("pd", M_WAKE, WAKE_EDGES);
    check_coverage("request", M_OFFSET, SEARCH_EDGES);
    check_coverage("request", M_TUNING, TUNING_EDGES);
    check_coverage("request", M_WAKE, WAKE_EDGES);
    check_coverage("sag", M_OFFSET, SEARCH_EDGES);
    check_coverage("sag", M_TUNING, TUNING_EDGES);
    check_coverage("sag", M_WAKE, WAKE_EDGES);

    $display("sar_bench: ready %.1f to %.1f ns after pd fell", ready_least, ready_most);

    total = 0;
    foreach (failures[i]) begin
      $display("check %s: %0d failed", names[i], failures[i]);
      total += failures[i];
    end
    $display("sar_bench: %0d calibrations, %0d tunings, %0d power-downs, %0d requests acted on, %0d sags acted on, rst_n released %0d times, seed %0d",
             calibrations, tunings, sleeps, requests, sags, releases, SEED);
    $display("failures = %0d", total);
    $finish(0);
  end

endmodule
