// kavcol logic for d_cosim

`timescale 1ns / 1ps

// One packed input and one packed output, both nets, because the co-simulation maps
// ports by position and does not see variable ports. The first net of an ngspice
// vector is the most significant bit.
module kavcol_logic (
  input  wire [2:0]  inputs,   // clk rst_n q
  output wire [13:0] outputs   // d5..d0 half cal cmpclk rst shr shs tx ready
);

  logic [5:0] d;
  logic half, cal, cmpclk, rst, shr, shs, tx, ready;

  kavcol_control control (
    .clk(inputs[2]), .rst_n(inputs[1]), .q(inputs[0]),
    .d, .half, .cal, .cmpclk, .rst, .shr, .shs, .tx, .ready
  );

  assign outputs = {d, half, cal, cmpclk, rst, shr, shs, tx, ready};

endmodule
