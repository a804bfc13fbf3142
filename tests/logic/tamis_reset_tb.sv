// TAMIS controller reset test

`timescale 1ns / 1ps

module tamis_reset_tb;

  localparam int TD_BITS = 6;
  localparam int OUTPUTS = 21;

  // Every input starts unknown, as it may at power-up
  logic        clk = 1'bx;
  logic        rst_n = 1'bx;
  logic        pd_req = 1'bx;
  logic        cal_en = 1'bx;
  logic [2:0]  target = 3'bx;
  logic [5*TD_BITS-1:0] tdset = 'x;
  logic        q = 1'bx;
  logic        meta = 1'bx;

  logic        smp, clkc, pd, done, mval, valid, dithp, dithn, cal_busy, cal_done, retrim;
  logic [TD_BITS-1:0] tdsel;
  logic [9:0]  swp, swn, code;
  logic [10:0] dec;
  logic [3:0]  mpos;
  logic [15:0] events;

  tamis_ctrl dut (.*);

  string names [OUTPUTS] = '{"smp", "clkc", "tdsel", "swp", "swn", "pd", "done", "code", "dec", "mpos", "mval",
                             "valid", "dithp", "dithn", "cal_busy", "cal_done", "retrim", "events", "estimates",
                             "weights", "lfsr"};
  logic [OUTPUTS-1:0] unknown = '0;

  // Note each output that holds an unknown bit at a check
  task automatic check(input string when);
    logic [OUTPUTS-1:0] now;
    now = {^lfsr_state() === 1'bx, ^dut.weights === 1'bx, ^dut.estimates === 1'bx, ^events === 1'bx,
           retrim === 1'bx, cal_done === 1'bx, cal_busy === 1'bx, dithn === 1'bx, dithp === 1'bx, valid === 1'bx,
           mval === 1'bx, ^mpos === 1'bx, ^dec === 1'bx, ^code === 1'bx, done === 1'bx, pd === 1'bx,
           ^swn === 1'bx, ^swp === 1'bx, ^tdsel === 1'bx, clkc === 1'bx, smp === 1'bx};
    for (int i = 0; i < OUTPUTS; i++)
      if (now[i] && !unknown[i])
        $display("unknown %s %s", names[i], when);
    unknown |= now;
  endtask

  function automatic logic [8:0] lfsr_state();
    return dut.lfsr;
  endfunction

  initial begin
    // assert reset with every other input unknown
    #5 rst_n = 1'b0;
    #1 check("with reset asserted and the clock unknown");

    // clock two cycles in reset, with the comparator still unknown
    clk    = 1'b0;
    pd_req = 1'b0;
    cal_en = 1'b0;
    target = 3'd0;
    tdset  = '0;
    repeat (4) #31.25 clk = !clk;
    check("after two clock cycles in reset");

    // release, then run three conversions with a quiet comparator
    q    = 1'b0;
    meta = 1'b0;
    #10 rst_n = 1'b1;
    for (int edge_count = 0; edge_count < 96; edge_count++) begin
      #31.25 clk = !clk;
      #1 check($sformatf("%0d half cycles after release", edge_count + 1));
    end

    // power-down, held for a few cycles, then wake
    pd_req = 1'b1;
    repeat (40) begin
      #31.25 clk = !clk;
      #1 check("in power-down");
    end
    pd_req = 1'b0;
    repeat (40) begin
      #31.25 clk = !clk;
      #1 check("after wake");
    end

    $display("reset_unknown = %0d", $countones(unknown));
    $finish;
  end

endmodule
