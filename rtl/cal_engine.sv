`timescale 1ns / 1ps

module cal_engine #(
    parameter int N0_16 = cal_pkg::N0_16,
    parameter int KNOM_16 = cal_pkg::KNOM_16,
    parameter int C_MID_16 = cal_pkg::C_MID_16,
    parameter int N_LO = cal_pkg::N_LO,
    parameter int N_HI = cal_pkg::N_HI,
    parameter int SETTLE_CYCLES = cal_pkg::SETTLE_CYCLES
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic [4:0] code,
    output logic       done,
    output logic       err,
    output logic       cal_en,
    output logic       int_rst
);

  // widths from the count window
  localparam int COUNT_MAX = 255;
  localparam int D_LO = 16 * N_LO - N0_16;
  localparam int D_HI = 16 * N_HI - N0_16;
  localparam int NUM_BASE = 2 * 1600 * KNOM_16;
  localparam int Q_MAX = (NUM_BASE + D_LO) / (2 * D_LO);
  localparam int QUOTIENT_W = $clog2(Q_MAX + 1);
  localparam int DIVISOR_W = $clog2(2 * D_HI + 1);
  localparam int DIVIDEND_W = $clog2(NUM_BASE + D_HI + 1);
  localparam int UNIT_HALF = 25600;
  localparam int SETTLE_W = $clog2(SETTLE_CYCLES);
  localparam int STEP_W = $clog2(QUOTIENT_W + 1);

  typedef enum logic [2:0] {
    SETTLE,
    COUNT,
    CHECK,
    DIVIDE,
    ROUND,
    LATCH,
    HOLD
  } state_t;

  state_t state;
  logic cmp_sync;
  logic fault;
  logic [SETTLE_W-1:0] settle_count;
  logic [7:0] count;
  logic [STEP_W-1:0] step;
  logic [DIVISOR_W-1:0] divisor;
  logic [DIVISOR_W-1:0] remainder;
  logic [QUOTIENT_W-1:0] quotient;
  logic [4:0] code_next;
  logic [4:0] code_value;

  // count difference and dividend
  logic [DIVISOR_W-1:0] difference;
  logic [DIVIDEND_W-1:0] dividend;

  assign difference = DIVISOR_W'(16 * count - N0_16);
  assign dividend = DIVIDEND_W'(NUM_BASE) + DIVIDEND_W'(difference);

  // restoring divider step
  logic [DIVISOR_W:0] partial;
  logic fits;

  assign partial = {remainder, quotient[QUOTIENT_W-1]};
  assign fits = partial >= {1'b0, divisor};

  // code thresholds
  // The rounded units (2 C_MID_16 q + UNIT_HALF) / (2 UNIT_HALF) rise with q, so the clamped code is the number of
  // thresholds q reaches, and no divider is needed. Threshold k is the smallest q that gives 36 + k units.
  function automatic int threshold(int units);
    return (UNIT_HALF * (2 * units - 1) + 2 * C_MID_16 - 1) / (2 * C_MID_16);
  endfunction

  logic [32:1] reached;

  for (genvar k = 1; k < 32; k++) begin : g_threshold
    assign reached[k] = int'(quotient) >= threshold(36 + k);
  end
  assign reached[32] = 1'b0;

  // thermometer to code
  // Bit b of the count is set when the last reached threshold lies in [j 2^b, (j + 1) 2^b) for an odd j.
  for (genvar b = 0; b < 5; b++) begin : g_code_bit
    logic [(16 >> b)-1:0] band;
    for (genvar i = 0; i < 16 >> b; i++) begin : g_band
      assign band[i] = reached[(2 * i + 1) << b] & ~reached[(2 * i + 2) << b];
    end
    assign code_next[b] = |band;
  end

  // clock gate
  // The enable is latched while clk is low, so the gated clock cannot glitch. The gate closes after the edge that
  // sets done and opens in the first low phase of clk after the reset clears done.
  logic clk_enable;
  logic clk_gated;

  always_latch begin
    if (!clk) clk_enable = !done;
  end

  assign clk_gated = clk & clk_enable;

  // synchroniser
  always_ff @(posedge clk_gated or negedge rst_n) begin
    if (!rst_n) cmp_sync <= 1'b0;
    else cmp_sync <= cmp;
  end

  // sequence
  always_ff @(posedge clk_gated or negedge rst_n) begin
    if (!rst_n) begin
      state <= SETTLE;
      fault <= 1'b0;
      settle_count <= '0;
      count <= '0;
      step <= '0;
      divisor <= '0;
      remainder <= '0;
      quotient <= '0;
      code_value <= 5'd16;
      code <= 5'd16;
      done <= 1'b0;
      err <= 1'b0;
      cal_en <= 1'b1;
      int_rst <= 1'b1;
    end else begin
      case (state)
        SETTLE: begin
          settle_count <= settle_count + 1'b1;
          if (settle_count == SETTLE_W'(SETTLE_CYCLES - 1)) begin
            if (cmp_sync) begin
              fault <= 1'b1;
              state <= LATCH;
            end else begin
              int_rst <= 1'b0;
              state <= COUNT;
            end
          end
        end

        // the cycle that sees cmp_sync high is counted, so N includes the synchroniser
        COUNT: begin
          count <= count + 1'b1;
          if (cmp_sync) begin
            state <= CHECK;
          end else if (count == 8'(COUNT_MAX - 1)) begin
            fault <= 1'b1;
            state <= LATCH;
          end
        end

        // The window bounds the quotient to QUOTIENT_W bits, so the dividend's
        // upper bits go straight into the remainder and the divider skips them.
        CHECK: begin
          if (count < 8'(N_LO) || count > 8'(N_HI)) begin
            fault <= 1'b1;
            state <= LATCH;
          end else begin
            divisor <= {difference[DIVISOR_W-2:0], 1'b0};
            remainder <= DIVISOR_W'(dividend >> QUOTIENT_W);
            quotient <= dividend[QUOTIENT_W-1:0];
            step <= '0;
            state <= DIVIDE;
          end
        end

        DIVIDE: begin
          remainder <= DIVISOR_W'(fits ? partial - {1'b0, divisor} : partial);
          quotient <= {quotient[QUOTIENT_W-2:0], fits};
          step <= step + 1'b1;
          if (step == STEP_W'(QUOTIENT_W - 1)) state <= ROUND;
        end

        ROUND: begin
          code_value <= code_next;
          state <= LATCH;
        end

        LATCH: begin
          if (!fault) code <= code_value;
          err <= fault;
          done <= 1'b1;
          cal_en <= 1'b0;
          int_rst <= 1'b0;
          state <= HOLD;
        end

        default: state <= HOLD;
      endcase
    end
  end

endmodule
