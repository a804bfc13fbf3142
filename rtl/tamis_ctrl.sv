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
    output logic        mval,
    output logic        valid,
    output logic        dithp,
    output logic        dithn,
    output logic        cal_busy,
    output logic        cal_done,
    output logic        retrim,
    output logic [15:0] events
);

  // The weight table may carry more constants than the controller uses
  /* verilator lint_off UNUSEDPARAM */
`include "tamis_weights.svh"
  /* verilator lint_on UNUSEDPARAM */

  localparam logic [3:0] LAST_SAMPLE    = 4'd2;
  localparam logic [3:0] FIRST_DECISION = 4'd3;
  localparam logic [3:0] LAST_DECISION  = 4'd13;
  localparam logic [3:0] RECORD_CYCLE   = 4'd14;
  localparam logic [3:0] LAST_CYCLE     = 4'd15;
  localparam logic [3:0] LAST_ARMABLE   = 4'd4;
  localparam logic [3:0] NONE           = 4'd15;
  localparam logic [8:0] LFSR_SEED      = 9'h1FF;
  localparam int         DECISIONS      = 11;
  localparam logic [2:0] WALK           = 3'd7;
  localparam logic [12:0] EVENTS        = 13'd4096;
  localparam logic [2:0] DROP_LIMIT     = 3'd4;
  localparam logic [15:0] STALL_LIMIT   = 16'hFFFF;

  logic [3:0] phase;
  logic       running;
  logic       asleep;
  logic       plates_free;
  logic       sampling;
  logic       holding;
  logic [3:0] armed_index;
  logic [3:0] armed_next;

  logic [10:0] decisions;
  logic [9:0]  plate_p;
  logic [9:0]  plate_n;
  logic        clkc_enable;
  logic [8:0]  lfsr;
  logic [3:0]  meta_position;
  logic        meta_value;
  logic        dither_p;
  logic        dither_n;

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
      armed_index <= armed_next;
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

  // Dither units, released with the plates
  assign dithp = dither_p & plates_free;
  assign dithn = dither_n & plates_free;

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
      dither_p      <= 1'b0;
      dither_n      <= 1'b0;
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
        dither_p      <= 1'b0;
        dither_n      <= 1'b0;
      end else if (in_decision) begin
        decisions[bit_index] <= decision;

        // Ground capacitor i on the higher side (d10 switches nothing)
        if (bit_index <= 4'd9) begin
          plate_p[bit_index] <= decision;
          plate_n[bit_index] <= !decision;
        end

        // Record the first metastable decision and its forced value
        // lfsr[0] of the same cycle picks the side whose dither unit falls for the decisions that
        // follow (1 the P side, 0 the N side), so the dither has zero mean.
        if (forced && meta_position == NONE) begin
          meta_position <= bit_index;
          meta_value    <= lfsr_bit;
          dither_p      <= lfsr[0];
          dither_n      <= !lfsr[0];
        end
      end
    end
  end

  // Weight sets
  // estimates (E0 to E4) belong to the estimator, weights (C0 to C4) to the code. Both load the
  // nominal table at reset, and the code's set changes only when E0 is done.
  localparam logic [79:0] NOMINAL = {16'(W4), 16'(W3), 16'(W2), 16'(W1), 16'(W0)};

  logic [4:0][15:0] estimates;
  logic [4:0][15:0] weights;

  function automatic logic [15:0] nominal_low(input int index);
    case (index)
      5:       return 16'(W5);
      6:       return 16'(W6);
      7:       return 16'(W7);
      8:       return 16'(W8);
      9:       return 16'(W9);
      default: return 16'(W10);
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
        weighted_sum = weighted_sum + 22'(i < 5 ? weights[i] : nominal_low(i));
  end

  assign rounded   = (weighted_sum + 22'sd32) >>> 6;
  assign code_next = rounded < 0 ? 10'd0 : rounded > 22'sd1023 ? 10'd1023 : rounded[9:0];

  // Forced decision past the redundancy: every later decision is equal
  logic [10:0] later_mask;
  logic        past_redundancy;
  logic        event_seen;

  assign later_mask      = 11'h7FE << meta_position[2:0];
  assign event_seen      = meta_position != NONE;
  assign past_redundancy = event_seen && ((decisions & later_mask) == '0 || (decisions & later_mask) == later_mask);

  // Cycle 14: publish the code, the raw decisions and the metastable record
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      done  <= 1'b0;
      code  <= 10'd0;
      dec   <= '0;
      mpos  <= NONE;
      mval  <= 1'b0;
      valid <= 1'b0;
    end else begin
      done <= running && phase == LAST_DECISION;
      if (running && phase == LAST_DECISION) begin
        code  <= code_next;
        dec   <= decisions;
        mpos  <= meta_position;
        mval  <= meta_value;
        valid <= !past_redundancy;
      end
    end
  end

  // Estimator state
  logic        cal_active;
  logic [2:0]  cal_mode;
  logic [2:0]  position;
  logic        finished;
  logic [30:0] sum0, sum1;
  logic [12:0] count0, count1;
  logic [15:0] stall;
  logic [2:0]  drops;

  // Later sum L with the estimator's own set above d5
  logic [18:0] later_total;

  always_comb begin
    later_total = '0;
    for (int i = 1; i < DECISIONS; i++)
      if (decisions[i] && i > int'(meta_position))
        later_total = later_total + 19'(i < 5 ? estimates[i] : nominal_low(i));
  end

  // Accumulate the event and round the estimate once both values hold 4096 events
  logic        value_full;
  logic        accepted;
  logic        completes;
  logic [30:0] sum0_next, sum1_next;
  logic [12:0] count0_next, count1_next;
  logic signed [32:0] difference;
  logic signed [32:0] quotient;
  logic [15:0] estimate_value;
  logic [2:0]  event_position;

  assign event_position = meta_position[2:0];
  assign value_full     = meta_value ? count1 == EVENTS : count0 == EVENTS;
  assign accepted       = event_seen && !past_redundancy && !value_full;
  assign sum0_next      = sum0 + ((accepted && !meta_value) ? 31'(later_total) : 31'd0);
  assign sum1_next      = sum1 + ((accepted && meta_value) ? 31'(later_total) : 31'd0);
  assign count0_next    = count0 + 13'(accepted && !meta_value);
  assign count1_next    = count1 + 13'(accepted && meta_value);
  assign completes      = accepted && count0_next == EVENTS && count1_next == EVENTS;
  assign difference     = $signed({2'b00, sum0_next}) - $signed({2'b00, sum1_next}) + 33'sd2048;
  assign quotient       = difference >>> 12;
  assign estimate_value = quotient < 0 ? 16'd0 : quotient > 33'sd65535 ? 16'hFFFF : quotient[15:0];

  // Start afresh when cal_en rises or the target changes
  logic       starting;
  logic [2:0] first_position;
  logic       mode_armable;
  logic       target_armable;

  assign starting       = cal_en && (!cal_active || target != cal_mode);
  assign target_armable = target == WALK || {1'b0, target} <= LAST_ARMABLE;
  assign mode_armable   = cal_mode == WALK || {1'b0, cal_mode} <= LAST_ARMABLE;
  assign first_position = target == WALK ? 3'd4 : target_armable ? target : 3'd0;
  assign cal_busy       = cal_active && mode_armable && !finished && !retrim;

  always_comb begin
    if (starting)
      armed_next = target_armable ? {1'b0, first_position} : NONE;
    else if (cal_en && cal_busy)
      armed_next = {1'b0, position};
    else
      armed_next = NONE;
  end

  // Estimator: take the record at the end of cycle 14, so that its new state settles in cycle 15
  // before the sequencer arms the next conversion
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      estimates  <= NOMINAL;
      weights    <= NOMINAL;
      cal_active <= 1'b0;
      cal_mode   <= 3'd0;
      position   <= 3'd0;
      finished   <= 1'b0;
      retrim     <= 1'b0;
      cal_done   <= 1'b0;
      sum0       <= '0;
      sum1       <= '0;
      count0     <= '0;
      count1     <= '0;
      events     <= '0;
      stall      <= '0;
      drops      <= '0;
    end else if (running && phase == RECORD_CYCLE) begin
      if (armed_index != NONE && event_seen) begin
        stall <= '0;
        if (past_redundancy) begin
          // Drop the event; the fourth drop clears the sums and stops forcing
          drops <= drops + 3'd1;
          if (drops == DROP_LIMIT - 3'd1) begin
            sum0   <= '0;
            sum1   <= '0;
            count0 <= '0;
            count1 <= '0;
            retrim <= 1'b1;
          end
        end else if (completes) begin
          estimates[event_position] <= estimate_value;
          sum0   <= '0;
          sum1   <= '0;
          count0 <= '0;
          count1 <= '0;
          events <= '0;
          drops  <= '0;
          if (event_position == 3'd0) begin
            // Copy E0 to E4 to the code's set in this one clock
            weights  <= {estimates[4:1], estimate_value};
            cal_done <= 1'b1;
            finished <= 1'b1;
          end else if (cal_mode == WALK) begin
            position <= position - 3'd1;
          end else begin
            finished <= 1'b1;
          end
        end else if (accepted) begin
          sum0   <= sum0_next;
          sum1   <= sum1_next;
          count0 <= count0_next;
          count1 <= count1_next;
          events <= events + 16'd1;
        end
      end else if (armed_index != NONE) begin
        // Count conversions without an event; past the limit the window has closed
        if (stall == STALL_LIMIT)
          retrim <= 1'b1;
        else
          stall <= stall + 16'd1;
      end
    end else if (!running || phase == LAST_CYCLE) begin
      if (starting) begin
        position <= first_position;
        finished <= 1'b0;
        retrim   <= 1'b0;
        cal_done <= 1'b0;
        sum0     <= '0;
        sum1     <= '0;
        count0   <= '0;
        count1   <= '0;
        events   <= '0;
        stall    <= '0;
        drops    <= '0;
      end else if (!cal_en) begin
        retrim <= 1'b0;
      end
      cal_active <= cal_en;
      cal_mode   <= target;
    end
  end

endmodule
