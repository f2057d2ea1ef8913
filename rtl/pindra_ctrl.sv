// Power-up calibration of the Pindra driver. After reset we wait for the supply and bias to
// settle, then select the 0 dB tap, short the summing nodes and run a 6-bit SAR on the trim DAC.
// Each bit is set, given three clocks to settle and decided on the fourth rising edge from the
// comparator. When the last bit is decided the short and the comparator are released, the gain
// pins take over the tap select and ready rises. The code holds until the next reset.
module pindra_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp,
  input  logic [1:0] gain,
  output logic [5:0] trim,
  output logic       cal,
  output logic       cmp_en,
  output logic [3:0] sel,
  output logic       ready
);

  // The detector can trip at 1.3 V on the slowest supported ramp (0 to 1.98 V in 10 us),
  // which leaves 3.4 us of ramp after reset is released. 256 clocks at 50 MHz is 5.12 us.
  localparam int POWER_UP_CLOCKS = 256;
  localparam int SETTLE_CLOCKS   = 4;
  localparam int BIT_CLOCKS      = 4;
  localparam int COUNT_BITS      = $clog2(POWER_UP_CLOCKS);

  localparam logic [5:0] MID_CODE = 6'b100000;
  localparam logic [2:0] MSB      = 3'd5;

  typedef enum logic [1:0] {
    POWER_UP,
    SETTLE,
    SEARCH,
    DONE
  } state_t;

  state_t                  state;
  logic [COUNT_BITS-1:0]   count;
  logic [2:0]              bit_index;
  logic [1:0]              reset_sync;
  logic                    reset_n;
  logic [5:0]              decided;

  // reset synchroniser
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // current bit decided, next bit set
  always_comb begin
    decided = trim;
    decided[bit_index] = cmp;
    if (bit_index != 3'd0) decided[bit_index - 3'd1] = 1'b1;
  end

  // sequencer
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state     <= POWER_UP;
      count     <= '0;
      bit_index <= MSB;
      trim      <= MID_CODE;
      cal       <= 1'b0;
      ready     <= 1'b0;
    end else begin
      case (state)
        POWER_UP: begin
          if (count == COUNT_BITS'(POWER_UP_CLOCKS - 1)) begin
            state <= SETTLE;
            count <= '0;
            cal   <= 1'b1;
          end else begin
            count <= count + 1'b1;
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
              state <= DONE;
              cal   <= 1'b0;
              ready <= 1'b1;
            end else begin
              bit_index <= bit_index - 3'd1;
            end
          end else begin
            count <= count + 1'b1;
          end
        end

        default: ;
      endcase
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
