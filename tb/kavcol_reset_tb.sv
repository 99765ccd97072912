// kavcol logic reset test

`timescale 1ns / 1ps

module kavcol_reset_tb;

  localparam int CYCLE_LIMIT = 1000;

  // output bits in the order of {d, half, cal, cmpclk, rst, shr, shs, tx, ready}
  localparam int READY = 0;
  localparam int TX = 1;
  localparam int SHR = 3;
  localparam int RST = 4;
  localparam int CMPCLK = 5;
  localparam int CAL = 6;

  logic        clk = 0;
  logic        rst_n = 0;
  logic        q = 1'bx;
  logic [5:0]  d;
  logic        half, cal, cmpclk, rst, shr, shs, tx, ready;
  logic [13:0] ever_unknown = '0;

  kavcol_control dut (.*);

  always #50 clk = ~clk;

  function automatic logic [13:0] outputs();
    return {d, half, cal, cmpclk, rst, shr, shs, tx, ready};
  endfunction

  // comparator after release, OUT above VREF above code 40
  always @(posedge cmpclk) if (rst_n) q <= #15 (d > 6'd40);

  // Mark every output bit that is X or Z
  task automatic check(input string moment);
    logic [13:0] now;
    int          count;
    now = outputs();
    count = 0;
    for (int i = 0; i < 14; i++) begin
      if (now[i] === 1'bx || now[i] === 1'bz) begin
        count++;
        ever_unknown[i] = 1'b1;
      end
    end
    $display("reset test: %s, outputs %b, %0d unknown", moment, now, count);
  endtask

  // Wait until an output reaches a level. One that is still unknown at the limit is
  // left to the check that follows; a known output that never gets there ends the test.
  task automatic await(input string name, input int index, input logic level);
    logic [13:0] now;
    int          cycles;
    cycles = 0;
    now = outputs();
    while (now[index] !== level && cycles < CYCLE_LIMIT) begin
      @(posedge clk);
      #1 now = outputs();
      cycles++;
    end
    if (now[index] !== level && now[index] !== 1'bx && now[index] !== 1'bz)
      $fatal(1, "reset test: %s never reached %b within %0d cycles", name, level, CYCLE_LIMIT);
  endtask

  initial begin
    $display("reset test: rst_n low for 3 cycles with q unknown, then 2 at 0 and 2 at 1");
    repeat (3) @(posedge clk);
    q = 1'b0;
    repeat (2) @(posedge clk);
    q = 1'b1;
    repeat (2) @(posedge clk);
    @(negedge clk);
    check("in reset");

    // release between clock edges
    rst_n = 1;
    #1 check("right after release");
    q = 1'b0;
    repeat (5) @(posedge clk);
    #1 check("after 5 cycles");

    await("CAL", CAL, 1'b1);
    check("first trial, reset phase");
    await("RST", RST, 1'b0);
    check("first trial, integration");
    await("CMPCLK", CMPCLK, 1'b1);
    check("first comparator clock");
    await("CMPCLK", CMPCLK, 1'b0);
    @(posedge clk);
    #1 check("after the first decision");
    await("READY", READY, 1'b1);
    check("READY");
    await("RST", RST, 1'b1);
    check("first read, RST");
    await("SHR", SHR, 1'b1);
    check("first read, SHR");
    await("TX", TX, 1'b1);
    check("first read, TX");
    repeat (80) @(posedge clk);
    #1 check("second read");

    $display("unknown_outputs = %0d", $countones(ever_unknown));
    $finish;
  end

endmodule
