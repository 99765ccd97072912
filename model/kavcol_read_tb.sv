// kavcol channel model, one read

`timescale 1ns/1ps

module kavcol_read_tb;
  parameter real PIX_BEFORE = 0.889;
  parameter real PIX_AFTER = 0.737;
  parameter real SUPPLY = 1.8;

  real vdd = SUPPLY;
  real vss = 0.0;
  real pix = PIX_BEFORE;
  real ibias = 1.0e-6;
  real vref = 0.6;
  logic rst = 1'b1;
  logic cal = 1'b0;
  logic shr = 1'b0;
  logic shs = 1'b0;
  logic cmpclk = 1'b0;
  logic [5:0] code = 6'd32;
  logic half = 1'b1;
  real hr;
  real hs;
  logic q;

`ifdef KAVCOL_MODEL_PARAMETERS
  kavcol_channel #(`KAVCOL_MODEL_PARAMETERS) dut (
`else
  kavcol_channel dut (
`endif
    .VDD(vdd), .VSS(vss), .PIX(pix), .IBIAS(ibias), .VREF(vref),
    .RST(rst), .CAL(cal), .SHR(shr), .SHS(shs), .CMPCLK(cmpclk),
    .D0(code[0]), .D1(code[1]), .D2(code[2]), .D3(code[3]), .D4(code[4]), .D5(code[5]),
    .HALF(half), .HR(hr), .HS(hs), .Q(q)
  );

  // Switch at the middle of the transistor bench's 2 ns edges.
  initial begin
    #1001 rst = 1'b0;
    #199 shr = 1'b1;
    #1000 shr = 1'b0;
    #300 shs = 1'b1;
  end

  initial #4001 shs = 1'b0;

  // pixel step over the diffusion's 20 ns edge
  initial begin
    #2500;
    for (int step = 1; step <= 20; step++)
      #1 pix = PIX_BEFORE + (PIX_AFTER - PIX_BEFORE) * step / 20.0;
  end

  initial begin
    $display("model: reading a %.1f mV pixel step", (PIX_BEFORE - PIX_AFTER) * 1.0e3);
    #7900;
    $display("reset_level = %.9f", dut.reset_level(32, 1'b1));
    $display("hr_held = %.9f", hr);
    $display("hs_held = %.9f", hs);
    $finish;
  end
endmodule
