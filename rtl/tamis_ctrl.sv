// TAMIS SAR controller

module tamis_ctrl #(
    parameter int TD_BITS = 6
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        pd_req,
    input  logic        cal_en,
    input  logic [2:0]  target,
    input  logic [5*TD_BITS-1:0] tdset,
    input  logic        q,
    input  logic        meta,
    output logic        smp,
    output logic        clkc,
    output logic [TD_BITS-1:0] tdsel,
    output logic [9:0]  swp,
    output logic [9:0]  swn,
    output logic        pd,
    output logic        done,
    output logic [9:0]  code,
    output logic [10:0] dec,
    output logic [3:0]  mpos,
    output logic        mval
);

  // The weight table may carry more constants than the controller uses
  /* verilator lint_off UNUSEDPARAM */
`include "tamis_weights.svh"
  /* verilator lint_on UNUSEDPARAM */

  localparam logic [3:0] LAST_SAMPLE    = 4'd2;
  localparam logic [3:0] FIRST_DECISION = 4'd3;
  localparam logic [3:0] LAST_DECISION  = 4'd13;
  localparam logic [3:0] LAST_CYCLE     = 4'd15;
  localparam logic [3:0] LAST_ARMABLE   = 4'd4;
  localparam logic [3:0] NONE           = 4'd15;
  localparam logic [8:0] LFSR_SEED      = 9'h1FF;
  localparam int         DECISIONS      = 11;

  logic [3:0] phase;
  logic       running;
  logic       asleep;
  logic       plates_free;
  logic       sampling;
  logic       holding;
  logic [3:0] armed_index;

  logic [10:0] decisions;
  logic [9:0]  plate_p;
  logic [9:0]  plate_n;
  logic        clkc_enable;
  logic [8:0]  lfsr;
  logic [3:0]  meta_position;
  logic        meta_value;

  // Sequencer: a conversion starts at every 16th rising edge unless power-down is requested
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase       <= 4'd0;
      running     <= 1'b0;
      asleep      <= 1'b0;
      sampling    <= 1'b0;
      plates_free <= 1'b0;
      armed_index <= NONE;
    end else if (!running || phase == LAST_CYCLE) begin
      phase       <= 4'd0;
      running     <= !pd_req;
      asleep      <= pd_req;
      sampling    <= !pd_req;
      plates_free <= 1'b0;
      // Latch the armed decision once a conversion, so a change of cal_en or target mid-frame waits
      armed_index <= (cal_en && {1'b0, target} <= LAST_ARMABLE) ? {1'b0, target} : NONE;
    end else begin
      phase       <= phase + 4'd1;
      sampling    <= phase < LAST_SAMPLE;
      plates_free <= phase >= LAST_SAMPLE;
    end
  end

  // Power-down follows pd_req down at once, so the bias can settle before the next edge
  assign pd = asleep & pd_req;

  // Sampling ends half a cycle early
  // smp falls on the falling edge of the last sampling cycle, so the switches are open before
  // clkc starts d0; sampling and holding change on opposite edges, so the AND never glitches.
  assign smp = sampling & !holding;

  // Comparator clock
  // clkc_enable changes only on the falling edge, while clk is low, so the AND never glitches.
  assign clkc = clk & clkc_enable;

  // Bottom plates
  // plates_free (rising edge) and plate_p/plate_n (falling edge) never change together, so
  // the plates return to VREF glitch-free on the edge that starts sampling or power-down.
  assign swp = plate_p & {10{plates_free}};
  assign swn = plate_n & {10{plates_free}};

  // Decision in this cycle
  logic [3:0] bit_index;
  logic       in_decision;
  logic       forced;
  logic       lfsr_bit;
  logic       decision;

  assign bit_index   = phase - FIRST_DECISION;
  assign in_decision = running && phase >= FIRST_DECISION && phase <= LAST_DECISION;
  assign forced      = in_decision && meta && armed_index == bit_index;
  assign lfsr_bit    = lfsr[8];
  assign decision    = forced ? lfsr_bit : q;

  // Falling edge: take Q, switch the plates, set up the next cycle's clock and delay
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      clkc_enable   <= 1'b0;
      holding       <= 1'b0;
      tdsel         <= '0;
      decisions     <= '0;
      plate_p       <= '0;
      plate_n       <= '0;
      meta_position <= NONE;
      meta_value    <= 1'b0;
      lfsr          <= LFSR_SEED;
    end else begin
      clkc_enable <= running && phase >= LAST_SAMPLE && phase < LAST_DECISION;

      // Advance the LFSR every cycle of a conversion and hold it in power-down
      // PRBS9 (x^9 + x^5 + 1): s[8] xor s[4] shifts in at s[0], and s[8] is the forced value.
      if (running)
        lfsr <= {lfsr[7:0], lfsr[8] ^ lfsr[4]};
      holding     <= running && phase >= LAST_SAMPLE && phase != LAST_CYCLE;

      // Select Td for the next cycle when its decision is armed
      if (running && armed_index != NONE && phase == armed_index + LAST_SAMPLE)
        tdsel <= tdset[TD_BITS*armed_index[2:0] +: TD_BITS];
      else
        tdsel <= '0;

      if (!plates_free) begin
        decisions     <= '0;
        plate_p       <= '0;
        plate_n       <= '0;
        meta_position <= NONE;
        meta_value    <= 1'b0;
      end else if (in_decision) begin
        decisions[bit_index] <= decision;

        // Ground capacitor i on the higher side (d10 switches nothing)
        if (bit_index <= 4'd9) begin
          plate_p[bit_index] <= decision;
          plate_n[bit_index] <= !decision;
        end

        // Record the first metastable decision and its forced value
        if (forced && meta_position == NONE) begin
          meta_position <= bit_index;
          meta_value    <= lfsr_bit;
        end
      end
    end
  end

  // Weights
  // W0 to W4 are nominal until the estimator replaces them with its own registers.
  function automatic int weight(input int index);
    case (index)
      0:       return W0;
      1:       return W1;
      2:       return W2;
      3:       return W3;
      4:       return W4;
      5:       return W5;
      6:       return W6;
      7:       return W7;
      8:       return W8;
      9:       return W9;
      default: return W10;
    endcase
  endfunction

  // Form the code: weighted sum, rounded off six fractional bits, saturated
  logic signed [21:0] weighted_sum;
  logic signed [21:0] rounded;
  logic        [9:0]  code_next;

  always_comb begin
    weighted_sum = '0;
    for (int i = 0; i < DECISIONS; i++)
      if (decisions[i])
        weighted_sum = weighted_sum + 22'(weight(i));
  end

  assign rounded   = (weighted_sum + 22'sd32) >>> 6;
  assign code_next = rounded < 0 ? 10'd0 : rounded > 22'sd1023 ? 10'd1023 : rounded[9:0];

  // Cycle 14: publish the code, the raw decisions and the metastable record
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      done <= 1'b0;
      code <= 10'd0;
      dec  <= '0;
      mpos <= NONE;
      mval <= 1'b0;
    end else begin
      done <= running && phase == LAST_DECISION;
      if (running && phase == LAST_DECISION) begin
        code <= code_next;
        dec  <= decisions;
        mpos <= meta_position;
        mval <= meta_value;
      end
    end
  end

  // Cycle 15 is left free for the weight estimator, which accumulates S0 and S1 from the
  // published record. Its sums, like the LFSR, must hold through power-down.

endmodule
