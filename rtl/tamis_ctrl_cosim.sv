// TAMIS controller wrapper for ngspice d_cosim

// vlnggen lists ports in the order Verilator chooses, and its shim shifts plain ints, so
// every port here is a vector of 32 bits or fewer. Bit 0 of a d_cosim list is the vector's
// top bit. The lists in spice/tamis_logic.spice follow the order below.
module tamis_ctrl_cosim (
    input  logic [8:0]  pins_in,
    input  logic [29:0] pins_tdset,
    output logic [30:0] pins_analog,
    output logic [19:0] pins_digital,
    output logic [15:0] pins_events
);

  localparam int TD_BITS = 6;

  logic        clk, rst_n, pd_req, cal_en, q, meta;
  logic [2:0]  target;
  logic [5*TD_BITS-1:0] tdset;

  logic        smp, clkc, pd, dithp, dithn, done, mval, valid, cal_busy, cal_done, retrim;
  logic [TD_BITS-1:0] tdsel;
  logic [9:0]  swp, swn, code;
  logic [3:0]  mpos;
  logic [15:0] events;

  // Inputs: clk rst_n pd_req cal_en target0..2 q meta
  assign clk    = pins_in[8];
  assign rst_n  = pins_in[7];
  assign pd_req = pins_in[6];
  assign cal_en = pins_in[5];
  assign q      = pins_in[1];
  assign meta   = pins_in[0];

  for (genvar i = 0; i < 3; i++) begin : g_target
    assign target[i] = pins_in[4 - i];
  end

  // Td codes: tdset0..29, d0's code in tdset0..5
  for (genvar i = 0; i < 5 * TD_BITS; i++) begin : g_tdset
    assign tdset[i] = pins_tdset[5 * TD_BITS - 1 - i];
  end

  // Analog controls: smp clkc tdsel0..5 swp0..9 swn0..9 pd dithp dithn
  assign pins_analog[30] = smp;
  assign pins_analog[29] = clkc;
  assign pins_analog[2]  = pd;
  assign pins_analog[1]  = dithp;
  assign pins_analog[0]  = dithn;

  for (genvar i = 0; i < TD_BITS; i++) begin : g_tdsel
    assign pins_analog[28 - i] = tdsel[i];
  end

  for (genvar i = 0; i < 10; i++) begin : g_plates
    assign pins_analog[22 - i] = swp[i];
    assign pins_analog[12 - i] = swn[i];
  end

  // Results: done code0..9 mpos0..3 mval valid cal_busy cal_done retrim
  assign pins_digital[19] = done;
  assign pins_digital[4]  = mval;
  assign pins_digital[3]  = valid;
  assign pins_digital[2]  = cal_busy;
  assign pins_digital[1]  = cal_done;
  assign pins_digital[0]  = retrim;

  for (genvar i = 0; i < 10; i++) begin : g_code
    assign pins_digital[18 - i] = code[i];
  end

  for (genvar i = 0; i < 4; i++) begin : g_mpos
    assign pins_digital[8 - i] = mpos[i];
  end

  // Event count: events0..15
  for (genvar i = 0; i < 16; i++) begin : g_events
    assign pins_events[15 - i] = events[i];
  end

  // The raw decisions have no pin in the SPICE interface
  /* verilator lint_off PINCONNECTEMPTY */
  tamis_ctrl #(.TD_BITS(TD_BITS)) ctrl (
      .clk, .rst_n, .pd_req, .cal_en, .target, .tdset, .q, .meta,
      .smp, .clkc, .tdsel, .swp, .swn, .pd,
      .done, .code, .dec(), .mpos, .mval,
      .valid, .dithp, .dithn, .cal_busy, .cal_done, .retrim, .events
  );
  /* verilator lint_on PINCONNECTEMPTY */

endmodule
