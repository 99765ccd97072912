// kavcol record testbench

`timescale 1ns / 1ps

module kavcol_record_tb;

  // Columns are SEEDS mismatch draws at each of POINTS points of a sweep. A point sets
  // the pixel step and the channel's IBIAS against the replica's.
  parameter int  SEEDS = 1;
  parameter int  FIRST_SEED = 1;
  parameter bit  MISMATCH = 1'b1;
  parameter int  POINTS = 1;
  parameter real STEP_FIRST = 0.150;      // V, fall of PIX in the first read
  parameter real STEP_INCREMENT = 0.0;
  parameter real IBIAS_FIRST = 0.0;       // relative to the replica's IBIAS
  parameter real IBIAS_INCREMENT = 0.0;
  parameter real SUPPLY = 1.8;
  parameter real PIX_RESET = 0.889;
  parameter int  FINISH = 32000;          // ns

  localparam int COLUMNS = SEEDS * POINTS;

  // The clock rises 1 ns past every 100 ns and the power-on reset is released at
  // 1.05 us, midway between rising edges, as in the transistor benches.
  localparam int RELEASE = 1050;

  logic clk = 1'b0;
  logic rst_n = 1'b0;

  initial begin
    #1;
    forever begin
      clk = 1'b1;
      #50 clk = 1'b0;
      #50;
    end
  end

  initial #(RELEASE) rst_n = 1'b1;

  initial begin
    $display("record: %0d columns, seeds %0d to %0d, %0d points, mismatch %0b",
             COLUMNS, FIRST_SEED, FIRST_SEED + SEEDS - 1, POINTS, MISMATCH);
    #(FINISH) $finish;
  end

  for (genvar index = 0; index < COLUMNS; index++) begin : column
    localparam int  SEED = FIRST_SEED + index % SEEDS;
    localparam int  POINT = index / SEEDS;
    localparam real STEP = STEP_FIRST + POINT * STEP_INCREMENT;
    localparam real IBIAS_MISMATCH = IBIAS_FIRST + POINT * IBIAS_INCREMENT;

    real vdd = SUPPLY;
    real vss = 0.0;
    real pix = PIX_RESET;
    real ibias;
    real vref;
    real hr, hs;
    logic q;
    logic [5:0] d;
    logic half, cal, cmpclk, rst, shr, shs, tx, ready;

    real untrimmed = 0.0;
    real residual = 0.0;
    real predicted = 0.0;
    real hr_held = 0.0;
    real hs_held = 0.0;
    int  code = -1;
    bit  calibrated = 1'b0;
    bit  read = 1'b0;

    kavcol_control control (
      .clk, .rst_n, .q, .d, .half, .cal, .cmpclk, .rst, .shr, .shs, .tx, .ready
    );

    kavcol_channel #(`KAVCOL_MODEL_PARAMETERS, .MISMATCH(MISMATCH), .SEED(SEED)) channel (
      .VDD(vdd), .VSS(vss), .PIX(pix), .IBIAS(ibias), .VREF(vref),
      .RST(rst), .CAL(cal), .SHR(shr), .SHS(shs), .CMPCLK(cmpclk),
      .D0(d[0]), .D1(d[1]), .D2(d[2]), .D3(d[3]), .D4(d[4]), .D5(d[5]),
      .HALF(half), .HR(hr), .HS(hs), .Q(q)
    );

    // The replica runs at the nominal IBIAS and without mismatch, so VREF is the
    // model's own level at code 32 with HALF on.
    initial begin
      ibias = channel.IBIAS_NOMINAL * (1.0 + IBIAS_MISMATCH);
      vref = channel.RESET_LEVEL;
    end

    // Wait for the release of rst_n before watching the logic, because its outputs
    // are unknown until the first clock edge and may pass through 1 on the way to 0.
    // untrimmed level at the end of the power-up wait
    initial begin
      wait (rst_n === 1'b1);
      @(posedge cal);
      untrimmed = channel.out - vref;
    end

    // Read the trimmed level 0.9 us into the first RST phase after READY, as the
    // transistor trim bench does.
    initial begin
      wait (rst_n === 1'b1);
      @(posedge ready);
      @(posedge rst);
      #900;
      code = d;
      residual = channel.gate - vref;
      predicted = channel.reset_level(code, half) - vref;
      calibrated = half === 1'b1 && cal === 1'b0;
    end

    // pixel step over 20 ns in the first TX window
    initial begin
      wait (rst_n === 1'b1);
      @(posedge ready);
      @(posedge tx);
      for (int step = 1; step <= 20; step++)
        #1 pix = PIX_RESET - STEP * step / 20.0;
      @(negedge shs);
      #10;
      hr_held = hr;
      hs_held = hs;
      read = 1'b1;
    end

    initial begin
      #(FINISH - 1);
      $display("column seed=%0d point=%0d ibias_mismatch=%.6f step_v=%.6f calibrated=%0b read=%0b code=%0d untrimmed_v=%.9e residual_v=%.9e predicted_v=%.9e hr_v=%.9f hs_v=%.9f",
               SEED, POINT, IBIAS_MISMATCH, STEP, calibrated, read, code, untrimmed,
               residual, predicted, hr_held, hs_held);
    end
  end

endmodule
