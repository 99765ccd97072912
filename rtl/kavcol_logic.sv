// kavcol logic for d_cosim

`timescale 1ns / 1ps

// One packed input and one packed output, both nets, because the co-simulation maps
// ports by position and does not see variable ports. The first net of an ngspice
// vector is the most significant bit.
module kavcol_logic (
  input  wire [5:0]  inputs,   // clk rst_n q rst_in shr_in shs_in
  output wire [12:0] outputs   // d5..d0 half cal cmpclk rst shr shs ready
);

  logic [5:0] d;
  logic half, cal, cmpclk, rst, shr, shs, ready;

  kavcol_sar sar (
    .clk(inputs[5]), .rst_n(inputs[4]), .q(inputs[3]),
    .rst_in(inputs[2]), .shr_in(inputs[1]), .shs_in(inputs[0]),
    .d, .half, .cal, .cmpclk, .rst, .shr, .shs, .ready
  );

  assign outputs = {d, half, cal, cmpclk, rst, shr, shs, ready};

endmodule
