module enkir_trim #(
  parameter int CODE_BITS      = 6,
  parameter int WAIT_CYCLES    = 24,
  parameter int SAMPLE_CYCLES  = 1,
  parameter int HOLD_CYCLES    = 1,
  parameter int COMPARE_CYCLES = 2,
  parameter bit FIRST_POLARITY = 1'b0,
  // a bit is kept when cmp equals the polarity
  parameter bit KEEP_ON_EQUAL  = 1'b1
) (
  input  logic                 clk,
  input  logic                 rst_n,
  input  logic                 cmp,
  input  logic                 pd,
  output logic                 hold,
  output logic                 inject,
  output logic                 sample,
  output logic                 done,
  output logic [CODE_BITS:0]   trim
);

  // the compared phase runs on while cmp crosses its synchroniser, so the value
  // decided on was taken COMPARE_CYCLES after inject moved
  localparam int SYNC_STAGES   = 2;
  localparam int DECIDE_CYCLES = COMPARE_CYCLES + SYNC_STAGES;

  localparam int COUNT_MAX  = WAIT_CYCLES > DECIDE_CYCLES ? WAIT_CYCLES : DECIDE_CYCLES;
  localparam int COUNT_BITS = $clog2(COUNT_MAX + 1);
  localparam int INDEX_BITS = $clog2(CODE_BITS);

  localparam logic [CODE_BITS-1:0] MID_CODE = 1 << (CODE_BITS - 1);

  typedef enum logic [2:0] {
    WAIT,
    SAMPLE,
    HOLD,
    COMPARE,
    IDLE
  } phase_t;

  // clock gate
  // the reset release runs on the gated clock too, since rst_n clears done at once and so
  // opens the gate again
  logic clock_enable;
  logic gated_clk;

  assign clock_enable = ~done;

  sg13g2_lgcp_1 clock_gate (
    .CLK  (clk),
    .GATE (clock_enable),
    .GCLK (gated_clk)
  );

  // reset release
  logic [SYNC_STAGES-1:0] reset_chain;
  logic                   reset_n;

  always_ff @(posedge gated_clk or negedge rst_n)
    if (!rst_n) reset_chain <= '0;
    else        reset_chain <= {reset_chain[SYNC_STAGES-2:0], 1'b1};

  assign reset_n = reset_chain[SYNC_STAGES-1];

  // comparator and power-down inputs, one synchroniser for both
  logic [2*SYNC_STAGES-1:0] input_chain;
  logic                     cmp_sync;
  logic                     pd_sync;

  always_ff @(posedge gated_clk or negedge reset_n)
    if (!reset_n) input_chain <= '0;
    else          input_chain <= {input_chain[2*SYNC_STAGES-3:0], pd, cmp};

  assign {pd_sync, cmp_sync} = input_chain[2*SYNC_STAGES-1 -: 2];

  // search
  phase_t                 phase;
  logic [COUNT_BITS-1:0]  count;
  logic                   second;
  logic [INDEX_BITS-1:0]  index;
  logic [CODE_BITS-1:0]   first_code;
  logic                   polarity;
  logic                   keep;
  logic [CODE_BITS-1:0]   code;
  logic [CODE_BITS-1:0]   decided;
  logic [CODE_BITS-1:0]   trial;
  logic [CODE_BITS:0]     sum;

  assign polarity = FIRST_POLARITY ^ second;
  assign keep     = (cmp_sync == polarity) == KEEP_ON_EQUAL;
  // the trim dac's lowest bit is half a step, so the sum of the two codes is their
  // average; the added half step centres the two searches' rounding down
  assign sum      = first_code + decided + 1'b1;

  always_comb begin
    decided        = code;
    decided[index] = keep;
    trial          = decided;
    if (index != 0) trial[index - 1] = 1'b1;
  end

  always_ff @(posedge gated_clk or negedge reset_n)
    if (!reset_n) begin
      phase      <= WAIT;
      count      <= COUNT_BITS'(WAIT_CYCLES - 1);
      second     <= 1'b0;
      index      <= INDEX_BITS'(CODE_BITS - 1);
      first_code <= '0;
      hold       <= 1'b1;
      inject     <= 1'b0;
      sample     <= 1'b1;
      done       <= 1'b0;
      code       <= MID_CODE;
      trim       <= {MID_CODE, 1'b0};
    end else if (pd_sync) begin
      // pd restarts the wait; it is never seen after done, since the clock stops then
      phase  <= WAIT;
      count  <= COUNT_BITS'(WAIT_CYCLES - 1);
      second <= 1'b0;
      index  <= INDEX_BITS'(CODE_BITS - 1);
      hold   <= 1'b1;
      inject <= 1'b0;
      sample <= 1'b1;
      code   <= MID_CODE;
      trim   <= {MID_CODE, 1'b0};
    end else if (count != 0) begin
      count <= count - 1'b1;
    end else begin
      case (phase)
        WAIT: begin
          phase  <= SAMPLE;
          count  <= COUNT_BITS'(SAMPLE_CYCLES - 1);
          inject <= polarity;
        end

        SAMPLE: begin
          phase  <= HOLD;
          count  <= COUNT_BITS'(HOLD_CYCLES - 1);
          sample <= 1'b0;
        end

        HOLD: begin
          phase  <= COMPARE;
          count  <= COUNT_BITS'(DECIDE_CYCLES - 1);
          inject <= ~polarity;
        end

        COMPARE: begin
          phase  <= SAMPLE;
          count  <= COUNT_BITS'(SAMPLE_CYCLES - 1);
          sample <= 1'b1;
          inject <= polarity;
          if (index != 0) begin
            code  <= trial;
            trim  <= {trial, 1'b0};
            index <= index - 1'b1;
          end else if (!second) begin
            first_code <= decided;
            second     <= 1'b1;
            index      <= INDEX_BITS'(CODE_BITS - 1);
            code       <= MID_CODE;
            trim       <= {MID_CODE, 1'b0};
            inject     <= ~FIRST_POLARITY;
          end else begin
            phase  <= IDLE;
            trim   <= sum;
            hold   <= 1'b0;
            inject <= 1'b0;
            done   <= 1'b1;
          end
        end

        default: ;
      endcase
    end

endmodule
