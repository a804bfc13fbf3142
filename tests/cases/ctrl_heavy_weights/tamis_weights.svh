// Decision weights 5% heavier than nominal
// Output LSB with six fractional bits, for the saturation test.
localparam int W0  = 32820;
localparam int W1  = 16410;
localparam int W2  = 8205;
localparam int W3  = 4103;
localparam int W4  = 2051;
localparam int W5  = 1774;
localparam int W6  = 887;
localparam int W7  = 444;
localparam int W8  = 222;
localparam int W9  = 111;
localparam int W10 = 55;
localparam int SCALE_DENOMINATOR = 1240;
