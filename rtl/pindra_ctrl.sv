// Calibration and mode logic of the Pindra driver. After reset we wait for the bias to settle
// and for the detector's supply-good level, trim the offset with a 6-bit SAR on the DAC (0 dB tap
// forced, summing nodes shorted), then tune the bandpass section's banks with two 6-bit SAR passes
// on a replica, the second with the replica comparator's inputs swapped, and keep the rounded
// mean. A sag below the supply-good level drops ready and both searches run again once the supply
// is back. The pd pin powers the analog core down and back up around the codes, and a rising edge
// on cal_req reruns both searches.
module pindra_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp,
  input  logic [1:0] gain,
  input  logic       pd,
  input  logic       cal_req,
  input  logic       tcmp,
  input  logic       supply_ok,
  output logic [5:0] trim,
  output logic       cal,
  output logic       cmp_en,
  output logic [3:0] sel,
  output logic       ready,
  output logic [5:0] tune,
  output logic       pd_bias,
  output logic       bias_mask,
  output logic       tune_reset,
  output logic       tune_charge,
  output logic       tune_swap,
  output logic       tcmp_en
);

  // The wait lets vbn, the common-mode loop and the replica's mirror settle after reset. The
  // searches then wait for supply_ok, which a board ramp can reach long after.
  localparam int POWER_UP_CLOCKS = 256;
  // supply_ok must have held this long before a search starts, so a supply that hovers at the
  // level never starts one, and the core settles at the new supply first. The count runs
  // through the power-up wait, so a fast ramp is not delayed by it.
  localparam int SUPPLY_CLOCKS   = 16;
  localparam int SETTLE_CLOCKS   = 4;
  localparam int BIT_CLOCKS      = 4;
  localparam int COUNT_BITS      = $clog2(POWER_UP_CLOCKS);

  // tuning trial: replica discharged, charged, then held for the comparator
  localparam int DISCHARGE_CLOCKS = 2;
  localparam int CHARGE_CLOCKS    = 2;
  localparam int HOLD_CLOCKS      = 2;
  localparam int TRIAL_CLOCKS     = DISCHARGE_CLOCKS + CHARGE_CLOCKS + HOLD_CLOCKS;

  // The bias-good mask stays on for 720 ns after the bias returns. vbn recovers in about
  // 100 ns through the bias block's pass gate, but a detector reset here would cost a whole
  // power-up, and with 80 ns and a slower pass gate it did reset the logic (power-down run).
  // Ready follows 880 ns after the bias returns. With the synchroniser that is 920 to 940 ns after the pd pin falls, or up to
  // 960 ns after a pulse shorter than two clocks, which holds pd_bias a clock longer. The
  // limit is 1 us.
  localparam int MASK_CLOCKS = 36;
  localparam int WAKE_CLOCKS = 44;

  localparam logic [5:0] MID_CODE = 6'b100000;
  localparam logic [2:0] MSB      = 3'd5;

  typedef enum logic [3:0] {
    POWER_UP,
    SUPPLY,
    SETTLE,
    SEARCH,
    TUNE,
    MEAN,
    DONE,
    SLEEP,
    WAKE
  } state_t;

  state_t                  state;
  logic [COUNT_BITS-1:0]   count;
  logic [2:0]              bit_index;
  logic [1:0]              reset_sync;
  logic                    reset_n;
  logic [5:0]              decided;
  logic [1:0]              pd_sync;
  logic [1:0]              supply_sync;
  logic                    supply_good;
  logic [4:0]              supply_count;
  logic                    supply_steady;
  logic                    searching;
  logic [2:0]              request_sync;
  logic                    powered_down;
  logic                    request;
  logic                    waited;
  logic                    codes_valid;
  logic [5:0]              first_pass;
  logic                    tune_bit;
  logic [5:0]              tune_decided;
  logic [5:0]              tune_mean;

  // reset synchroniser
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // pin synchronisers
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      pd_sync      <= 2'b00;
      request_sync <= 3'b000;
      supply_sync  <= 2'b00;
    end else begin
      pd_sync      <= {pd_sync[0], pd};
      request_sync <= {request_sync[1:0], cal_req};
      supply_sync  <= {supply_sync[0], supply_ok};
    end
  end

  assign powered_down = pd_sync[1];
  assign request      = request_sync[1] && !request_sync[2];
  assign supply_good  = supply_sync[1];

  // clocks of good supply in a row
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n)           supply_count <= '0;
    else if (!supply_good)  supply_count <= '0;
    else if (!supply_steady) supply_count <= supply_count + 1'b1;
  end

  assign supply_steady = supply_count == 5'(SUPPLY_CLOCKS);

  // states whose codes a sag below the supply-good level spoils
  assign searching = state == SETTLE || state == SEARCH || state == TUNE || state == MEAN ||
                     state == DONE;

  // current bit decided, next bit set
  always_comb begin
    decided = trim;
    decided[bit_index] = cmp;
    if (bit_index != 3'd0) decided[bit_index - 3'd1] = 1'b1;
  end

  // The second pass sees the comparator's inputs swapped, so its decision is inverted.
  assign tune_bit = tune_swap ? !tcmp : tcmp;

  always_comb begin
    tune_decided = tune;
    tune_decided[bit_index] = tune_bit;
    if (bit_index != 3'd0) tune_decided[bit_index - 3'd1] = 1'b1;
  end

  assign tune_mean = 6'(({1'b0, first_pass} + {1'b0, tune} + 7'd1) >> 1);

  // sequencer
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state       <= POWER_UP;
      tune        <= MID_CODE;
      first_pass  <= '0;
      tune_reset  <= 1'b0;
      tune_charge <= 1'b0;
      tune_swap   <= 1'b0;
      tcmp_en     <= 1'b0;
      pd_bias     <= 1'b0;
      bias_mask   <= 1'b0;
      waited      <= 1'b0;
      codes_valid <= 1'b0;
      count     <= '0;
      bit_index <= MSB;
      trim      <= MID_CODE;
      cal       <= 1'b0;
      ready     <= 1'b0;
    end else begin
      case (state)
        POWER_UP: begin
          if (count == COUNT_BITS'(POWER_UP_CLOCKS - 1)) begin
            state  <= SUPPLY;
            count  <= '0;
            waited <= 1'b1;
            if (supply_steady) begin
              state <= SETTLE;
              cal   <= 1'b1;
            end
          end else begin
            count <= count + 1'b1;
          end
        end

        SUPPLY: begin
          if (supply_steady) begin
            state     <= SETTLE;
            count     <= '0;
            bit_index <= MSB;
            trim      <= MID_CODE;
            cal       <= 1'b1;
          end
        end

        SETTLE: begin
          if (count == COUNT_BITS'(SETTLE_CLOCKS - 1)) begin
            state <= SEARCH;
            count <= '0;
          end else begin
            count <= count + 1'b1;
          end
        end

        SEARCH: begin
          if (count == COUNT_BITS'(BIT_CLOCKS - 1)) begin
            count <= '0;
            trim  <= decided;
            if (bit_index == 3'd0) begin
              state      <= TUNE;
              cal        <= 1'b0;
              bit_index  <= MSB;
              tune       <= MID_CODE;
              tune_reset <= 1'b1;
            end else begin
              bit_index <= bit_index - 3'd1;
            end
          end else begin
            count <= count + 1'b1;
          end
        end

        TUNE: begin
          if (count == COUNT_BITS'(DISCHARGE_CLOCKS - 1)) begin
            tune_reset  <= 1'b0;
            tune_charge <= 1'b1;
          end
          if (count == COUNT_BITS'(DISCHARGE_CLOCKS + CHARGE_CLOCKS - 1)) begin
            tune_charge <= 1'b0;
            tcmp_en     <= 1'b1;
          end

          if (count == COUNT_BITS'(TRIAL_CLOCKS - 1)) begin
            count   <= '0;
            tcmp_en <= 1'b0;
            if (bit_index != 3'd0) begin
              tune       <= tune_decided;
              bit_index  <= bit_index - 3'd1;
              tune_reset <= 1'b1;
            end else if (!tune_swap) begin
              first_pass <= tune_decided;
              tune       <= MID_CODE;
              bit_index  <= MSB;
              tune_swap  <= 1'b1;
              tune_reset <= 1'b1;
            end else begin
              tune      <= tune_decided;
              tune_swap <= 1'b0;
              state     <= MEAN;
            end
          end else begin
            count <= count + 1'b1;
          end
        end

        // The mean is taken a clock after the last decision, to keep the adder off the
        // comparator's path, which has only half a period.
        MEAN: begin
          tune        <= tune_mean;
          codes_valid <= 1'b1;
          state       <= DONE;
          ready       <= 1'b1;
        end

        DONE: begin
          if (request) begin
            state       <= SETTLE;
            count       <= '0;
            bit_index   <= MSB;
            trim        <= MID_CODE;
            cal         <= 1'b1;
            ready       <= 1'b0;
            codes_valid <= 1'b0;
          end
        end

        // pd_bias is held for at least one clock, however short the pulse on pd
        SLEEP: begin
          if (!supply_good) codes_valid <= 1'b0;

          if (!pd_bias) begin
            pd_bias <= 1'b1;
          end else if (!powered_down) begin
            pd_bias <= 1'b0;
            state   <= WAKE;
            count   <= '0;
          end
        end

        // A sag here only spoils the codes, because the mask must run its course.
        WAKE: begin
          if (!supply_good) codes_valid <= 1'b0;
          if (count == COUNT_BITS'(MASK_CLOCKS - 1)) bias_mask <= 1'b0;

          if (count == COUNT_BITS'(WAKE_CLOCKS - 1)) begin
            count <= '0;
            if (codes_valid) begin
              state <= DONE;
              ready <= 1'b1;
            end else if (waited) begin
              state <= SUPPLY;
            end else begin
              state <= POWER_UP;
            end
          end else begin
            count <= count + 1'b1;
          end
        end

        default: state <= POWER_UP;
      endcase

      // A sag below the supply-good level ends a search or the done state. The codes stay at
      // the pins until the searches run again.
      if (searching && !supply_good) begin
        state       <= SUPPLY;
        count       <= '0;
        cal         <= 1'b0;
        ready       <= 1'b0;
        codes_valid <= 1'b0;
        tune_reset  <= 1'b0;
        tune_charge <= 1'b0;
        tune_swap   <= 1'b0;
        tcmp_en     <= 1'b0;
      end

      // Power-down entry overrides every state. The mask rises here and pd_bias a clock later,
      // so the detector never sees vbn fall. An interrupted search starts again after wake.
      if (powered_down && state != SLEEP) begin
        state       <= SLEEP;
        count       <= '0;
        bias_mask   <= 1'b1;
        cal         <= 1'b0;
        ready       <= 1'b0;
        tune_reset  <= 1'b0;
        tune_charge <= 1'b0;
        tune_swap   <= 1'b0;
        tcmp_en     <= 1'b0;
      end
    end
  end

  assign cmp_en = cal;

  // tap select
  always_comb begin
    if (ready) begin
      case (gain)
        2'd0:    sel = 4'b0001;
        2'd1:    sel = 4'b0010;
        2'd2:    sel = 4'b0100;
        default: sel = 4'b1000;
      endcase
    end else begin
      sel = 4'b0001;
    end
  end

endmodule
