// TAMIS controller testbench

`timescale 1ns / 1ps

module tamis_ctrl_tb;

  localparam real HALF_PERIOD = 31.25;
  localparam int  TD_BITS = 6;

`include "tamis_weights.svh"

  // Half the internal weight of each switched capacitor, in internal LSB, from the weight table
  function automatic real half_weight(input int index);
    int weight;
    case (index)
      0:       weight = W0;
      1:       weight = W1;
      2:       weight = W2;
      3:       weight = W3;
      4:       weight = W4;
      5:       weight = W5;
      6:       weight = W6;
      7:       weight = W7;
      8:       weight = W8;
      default: weight = W9;
    endcase
    return real'(weight) * real'(SCALE_DENOMINATOR) / 1023.0 / 128.0;
  endfunction

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        pd_req = 1'b0;
  logic        cal_en = 1'b0;
  logic [2:0]  target = 3'd0;
  logic [5*TD_BITS-1:0] tdset = '0;
  logic        q = 1'b0;
  logic        meta = 1'b0;

  logic        smp, clkc, pd, done, mval;
  logic [TD_BITS-1:0] tdsel;
  logic [9:0]  swp, swn, code;
  logic [10:0] dec;
  logic [3:0]  mpos;
  logic        valid, dithp, dithn, cal_busy, cal_done, retrim;
  logic [15:0] events;

  tamis_ctrl dut (.*);

  always #(HALF_PERIOD) clk = !clk;

  integer failures = 0;
  logic   checking = 1'b0;

  // Count a failure once the first reset has been released
  task automatic fail(input string text);
    if (checking) begin
      failures++;
      $display("FAIL %0t %s", $time, text);
    end
  endtask

  // Comparator stand-in
  // The input is tracked while smp is high. Each rising clkc compares it against the residue that
  // the plates imply: grounding capacitor i on one side moves the difference by half of its weight.
  real vin = 0.0;
  real vin_held = 0.0;

  always @(vin or smp) if (smp) vin_held = vin;

  always @(posedge clkc) begin
    real residue;
    residue = vin_held;
    for (int i = 0; i < 10; i++)
      residue = residue - (real'(swp[i]) - real'(swn[i])) * half_weight(i);
    q <= #2 residue > 0.0;
  end

  // Sampling window of three cycles
  realtime smp_rise;

  always @(posedge smp) smp_rise = $realtime;

  always @(negedge smp)
    if ($realtime - smp_rise < 156.0 || $realtime - smp_rise > 156.5)
      fail($sformatf("smp high for %0.2f ns", $realtime - smp_rise));

  // Comparator clock: 11 clean half-cycle pulses a conversion, never while sampling
  realtime clkc_rise;
  integer  clkc_pulses = 0;

  always @(posedge clkc) begin
    clkc_rise = $realtime;
    clkc_pulses++;
    #0.1;
    if (smp || pd) fail("clkc while sampling or powered down");
  end

  always @(negedge clkc)
    if ($realtime - clkc_rise < 31.0 || $realtime - clkc_rise > 31.5)
      fail($sformatf("clkc high for %0.2f ns", $realtime - clkc_rise));

  always @(posedge smp) begin
    if (clkc_pulses != 0 && clkc_pulses != 11)
      fail($sformatf("%0d clkc pulses in a conversion", clkc_pulses));
    clkc_pulses = 0;
  end

  // Plates: complementary per capacitor, released only between sampling windows
  always @(swp or swn or smp or pd) begin
    #0.1;
    if ((swp & swn) != 0) fail("swp and swn both set");
    if ((smp || pd) && (swp | swn) != 0) fail("plates switched while sampling or powered down");
  end

  // Dither units: one side at most, and never while sampling or powered down
  always @(dithp or dithn or smp or pd) begin
    #0.1;
    if (dithp && dithn) fail("dithp and dithn both set");
    if ((smp || pd) && (dithp || dithn)) fail("dither unit switched while sampling or powered down");
  end

  // Delay select follows tdset at the armed decision only
  integer decision_index = 0;
  integer conversion = 0;

  always @(posedge smp) decision_index = 0;

  always @(posedge clkc) begin
    logic [TD_BITS-1:0] expected;
    expected = (cal_en && target <= 3'd4 && decision_index == target) ? tdset[TD_BITS*target +: TD_BITS] : '0;
    if (tdsel !== expected)
      fail($sformatf("tdsel %0d at d%0d, expected %0d", tdsel, decision_index, expected));
    if (tdsel != '0)
      $display("TDSEL %0d %0d %0d", conversion, decision_index, tdsel);
    decision_index++;
  end

  // Outputs must be known once reset is released
  always @(posedge clk)
    if (rst_n && (^{smp, clkc, tdsel, swp, swn, pd, done, code, dec, mpos, mval, valid, dithp, dithn, cal_busy, cal_done,
                    retrim, events}) === 1'bx)
      fail("unknown output");

  // Stimulus
  // R: reset. C vin cal_en target meta tdset: one conversion, vin in internal LSB.
  // P cycles: power-down at the next conversion boundary, held for that many clk cycles.
  integer file, count, value_cal, value_target, value_meta, value_tdset, cycles;
  string  command;
  real    value_vin;

  task automatic wait_boundary();
    // Wait for the start of cycle 15 (done falling), where the next frame's inputs are set
    @(negedge done);
  endtask

  initial begin
    string path;
    if (!$value$plusargs("stimulus=%s", path)) begin
      $display("FAIL no +stimulus file given");
      $finish;
    end
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("FAIL cannot open %s", path);
      $finish;
    end

    while (!$feof(file)) begin
      count = $fscanf(file, "%s", command);
      if (count != 1) break;

      if (command == "R") begin
        rst_n = 1'b0;
        repeat (2) @(posedge clk);
        #10 rst_n = 1'b1;
        checking = 1'b1;
        clkc_pulses = 0;
        $display("RESET %0t", $time);

      end else if (command == "C") begin
        count = $fscanf(file, "%f %d %d %d %h", value_vin, value_cal, value_target, value_meta, value_tdset);
        if (count != 5) begin
          fail("garbled C line");
          break;
        end
        vin    = value_vin;
        cal_en = value_cal[0];
        target = value_target[2:0];
        meta   = value_meta[0];
        tdset  = value_tdset[5*TD_BITS-1:0];
        @(posedge done);
        @(negedge clk);
        $display("CONV %0d %0d %b %0d %0d %b%b", conversion, code, dec, mpos, mval, dithp, dithn);
        conversion++;
        wait_boundary();

      end else if (command == "P") begin
        count = $fscanf(file, "%d", cycles);
        if (count != 1) begin
          fail("garbled P line");
          break;
        end
        pd_req = 1'b1;
        @(posedge clk);
        #1;
        if (pd !== 1'b1) fail("pd not raised at the conversion boundary");
        repeat (cycles) @(posedge clk);
        if (pd !== 1'b1 || smp || clkc || swp || swn) fail("controls not held in power-down");
        #13 pd_req = 1'b0;
        #0.5;
        if (pd !== 1'b0) fail("pd did not follow pd_req down");
        begin
          realtime release_time;
          release_time = $realtime;
          @(posedge clk);
          #1;
          if (smp !== 1'b1) fail("no sampling at the first edge after wake");
          fork
            begin
              @(posedge done);
              $display("WAKE %0.1f", $realtime - release_time);
            end
          join_none
        end

      end else begin
        fail({"unknown command ", command});
        break;
      end
    end

    $display("FAILURES %0d", failures);
    $finish;
  end

endmodule
