// TAMIS controller wrapper for ngspice d_cosim

// vlnggen lists ports in the order Verilator chooses, and its shim shifts plain ints, so
// every port here is a vector of 32 bits or fewer. Bit 0 of a d_cosim list is the vector's
// top bit. The lists in spice/tamis_logic.spice follow the order below.
module tamis_ctrl_cosim (
    input  logic [8:0]  pins_in,
    input  logic [29:0] pins_tdset,
    output logic [28:0] pins_analog,
    output logic [15:0] pins_digital
);

  localparam int TD_BITS = 6;

  logic        clk, rst_n, pd_req, cal_en, q, meta;
  logic [2:0]  target;
  logic [5*TD_BITS-1:0] tdset;

  logic        smp, clkc, pd, done, mval;
  logic [TD_BITS-1:0] tdsel;
  logic [9:0]  swp, swn, code;
  logic [3:0]  mpos;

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

  // Analog controls: smp clkc tdsel0..5 swp0..9 swn0..9 pd
  assign pins_analog[28] = smp;
  assign pins_analog[27] = clkc;
  assign pins_analog[0]  = pd;

  for (genvar i = 0; i < TD_BITS; i++) begin : g_tdsel
    assign pins_analog[26 - i] = tdsel[i];
  end

  for (genvar i = 0; i < 10; i++) begin : g_plates
    assign pins_analog[20 - i] = swp[i];
    assign pins_analog[10 - i] = swn[i];
  end

  // Results: done code0..9 mpos0..3 mval
  assign pins_digital[15] = done;
  assign pins_digital[0]  = mval;

  for (genvar i = 0; i < 10; i++) begin : g_code
    assign pins_digital[14 - i] = code[i];
  end

  for (genvar i = 0; i < 4; i++) begin : g_mpos
    assign pins_digital[4 - i] = mpos[i];
  end

  // The raw decisions have no pin in the SPICE interface
  /* verilator lint_off PINCONNECTEMPTY */
  tamis_ctrl #(.TD_BITS(TD_BITS)) ctrl (
      .clk, .rst_n, .pd_req, .cal_en, .target, .tdset, .q, .meta,
      .smp, .clkc, .tdsel, .swp, .swn, .pd,
      .done, .code, .dec(), .mpos, .mval
  );
  /* verilator lint_on PINCONNECTEMPTY */

endmodule
