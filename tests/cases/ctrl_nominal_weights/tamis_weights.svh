// Nominal decision weights from the integer internal table
// Output LSB with six fractional bits, for exact-code tests.
localparam int W0  = 31258;
localparam int W1  = 15629;
localparam int W2  = 7814;
localparam int W3  = 3907;
localparam int W4  = 1954;
localparam int W5  = 1690;
localparam int W6  = 845;
localparam int W7  = 422;
localparam int W8  = 211;
localparam int W9  = 106;
localparam int W10 = 53;
localparam int SCALE_DENOMINATOR = 1240;
