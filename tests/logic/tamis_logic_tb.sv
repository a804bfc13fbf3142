// TAMIS controller self-checking testbench

`timescale 1ns / 1ps

module tamis_logic_tb;

  localparam real HALF_PERIOD = 31.25;
  localparam int  TD_BITS = 6;
  localparam int  WATCHDOG = 40;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        pd_req = 1'b0;
  logic        cal_en = 1'b0;
  logic [2:0]  target = 3'd0;
  logic [5*TD_BITS-1:0] tdset = '0;
  logic        q = 1'b0;
  logic        meta = 1'b0;

  logic        smp, clkc, pd, done, mval, valid, dithp, dithn, cal_busy, cal_done, retrim;
  logic [TD_BITS-1:0] tdsel;
  logic [9:0]  swp, swn, code;
  logic [10:0] dec;
  logic [3:0]  mpos;
  logic [15:0] events;

  tamis_ctrl dut (.*);

  always #(HALF_PERIOD) clk = !clk;

  // Failures, each printed with its section and conversion
  int    failures = 0;
  int    conversions = 0;
  int    current = 0;
  string section = "start";

  task automatic fail(input string text);
    failures++;
    if (failures <= 50)
      $display("FAIL %s, conversion %0d: %s", section, current, text);
  endtask

  task automatic expect_value(input string name, input logic [63:0] actual, input logic [63:0] expected);
    if (actual !== expected)
      fail($sformatf("%s = %0d, expected %0d", name, actual, expected));
  endtask

  // Wait for the sequencer to start a conversion
  task automatic wait_start(output logic started);
    started = 1'b0;
    for (int cycle = 0; cycle < WATCHDOG && !started; cycle++) begin
      @(posedge clk);
      #1;
      started = smp === 1'b1;
    end
  endtask

  // One conversion: drive Q and META in each decision cycle, then check the code and the record
  logic [10:0] drive_q, drive_meta;
  int          expect_code, expect_valid, expect_mpos, expect_mval, expect_dithp, expect_dithn;
  logic [10:0] expect_dec;

  task automatic convert(output logic started);
    current = conversions;
    wait_start(started);
    if (!started) begin
      fail("no conversion started");
      return;
    end
    repeat (2) @(posedge clk);
    for (int k = 0; k < 11; k++) begin
      @(posedge clk);
      #1;
      if (k == 0 && {dithp, dithn} !== 2'b00)
        fail("a dither unit set before the first decision");
      q    = drive_q[k];
      meta = drive_meta[k];
    end
    @(posedge done);
    #1;
    q    = 1'b0;
    meta = 1'b0;
    expect_value("code", code, expect_code);
    expect_value("valid", valid, expect_valid);
    expect_value("dec", dec, expect_dec);
    expect_value("mpos", mpos, expect_mpos);
    expect_value("mval", mval, expect_mval);
    expect_value("dithp", dithp, expect_dithp);
    expect_value("dithn", dithn, expect_dithn);
    conversions++;

    // move on to cycle 15, where the estimator shows its new state
    @(posedge clk);
    #1;
  endtask

  // Estimator registers after the conversion's record
  int expect_busy, expect_done, expect_retrim, expect_events, expect_drops, expect_stall;
  int expect_estimate [5];
  int expect_weight [5];
  longint expect_sum0, expect_sum1;
  int expect_count0, expect_count1;

  task automatic check_registers();
    expect_value("cal_busy", cal_busy, expect_busy);
    expect_value("cal_done", cal_done, expect_done);
    expect_value("retrim", retrim, expect_retrim);
    expect_value("events", events, expect_events);
    for (int i = 0; i < 5; i++) begin
      expect_value($sformatf("E%0d", i), dut.estimates[i], expect_estimate[i]);
      expect_value($sformatf("C%0d", i), dut.weights[i], expect_weight[i]);
    end
    expect_value("S0", dut.sum0, expect_sum0);
    expect_value("S1", dut.sum1, expect_sum1);
    expect_value("count0", dut.count0, expect_count0);
    expect_value("count1", dut.count1, expect_count1);
    expect_value("drops", dut.drops, expect_drops);
    expect_value("stall", dut.stall, expect_stall);
  endtask

  // Vectors
  // S name: section. R: reset. P cycles: power-down for that many cycles.
  // C cal_en target q meta repeat code valid dec mpos mval dithp dithn cal_busy cal_done retrim events
  //   E0..E4 C0..C4 S0 S1 count0 count1 drops stall (q, meta and dec in hex, bit k for dk)
  int    file, count, lines;
  string command;
  int    value_cal, value_target, repeats, cycles;
  logic  started;
  logic  complete = 1'b0;

  initial begin
    string path;
    if (!$value$plusargs("vectors=%s", path)) begin
      $display("ERROR no +vectors file given");
      $finish;
    end
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("ERROR cannot open %s", path);
      $finish;
    end

    lines = 0;
    while (!$feof(file)) begin
      count = $fscanf(file, " %s", command);
      if (count != 1) break;
      lines++;

      if (command == "S") begin
        count = $fscanf(file, " %s", section);

      end else if (command == "R") begin
        rst_n = 1'b0;
        repeat (2) @(posedge clk);
        #10 rst_n = 1'b1;

      end else if (command == "P") begin
        count = $fscanf(file, " %d", cycles);
        if (count != 1) begin
          $display("ERROR garbled P line %0d", lines);
          $finish;
        end
        pd_req = 1'b1;
        repeat (cycles) @(posedge clk);
        #1;
        if (pd !== 1'b1) fail("pd not raised");
        if (smp || swp || swn || dithp || dithn) fail("controls not held in power-down");
        #20 pd_req = 1'b0;

      end else if (command == "C") begin
        count = $fscanf(file, " %d %d %h %h %d %d %d %h %d %d %d %d",
                        value_cal, value_target, drive_q, drive_meta, repeats,
                        expect_code, expect_valid, expect_dec, expect_mpos, expect_mval, expect_dithp, expect_dithn);
        count += $fscanf(file, " %d %d %d %d", expect_busy, expect_done, expect_retrim, expect_events);
        count += $fscanf(file, " %d %d %d %d %d", expect_estimate[0], expect_estimate[1], expect_estimate[2],
                         expect_estimate[3], expect_estimate[4]);
        count += $fscanf(file, " %d %d %d %d %d", expect_weight[0], expect_weight[1], expect_weight[2],
                         expect_weight[3], expect_weight[4]);
        count += $fscanf(file, " %d %d %d %d %d %d", expect_sum0, expect_sum1, expect_count0, expect_count1,
                         expect_drops, expect_stall);
        if (count != 32) begin
          $display("ERROR garbled C line %0d", lines);
          $finish;
        end
        cal_en = value_cal[0];
        target = value_target[2:0];
        for (int index = 0; index < repeats; index++) begin
          convert(started);
          if (!started) begin
            $display("ERROR the controller stopped converting");
            $finish;
          end
        end
        check_registers();

      end else begin
        $display("ERROR unknown command %s on line %0d", command, lines);
        $finish;
      end
    end

    $display("checked %0d conversions from %0d lines", conversions, lines);
    $display("FAILURES %0d", failures);
    complete = 1'b1;
    $finish;
  end

endmodule
