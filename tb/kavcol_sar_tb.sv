// kavcol trim search testbench

`timescale 1ns / 1ps

module kavcol_sar_tb;

  logic       clk = 0;
  logic       rst_n = 0;
  logic       q = 0;
  logic       rst_in = 0, shr_in = 0, shs_in = 0;
  logic [5:0] d;
  logic       half, cal, cmpclk, rst, shr, shs, ready;

  // Reference in LSB above the reset level at code 0 with HALF off.
  real vref;
  int  passed = 0;
  int  failed = 0;
  int  sequence_errors;

  kavcol_sar dut (.*);

  always #50 clk = ~clk;

  // Reset level in LSB for the code and HALF as driven
  function automatic real level(input logic [5:0] code, input logic half_on);
    return real'(code) + (half_on ? 0.5 : 0.0);
  endfunction

  // The comparator decides at the clock's rising edge: OUT rises above VREF when the
  // trial's reset level lies above it.
  always @(posedge cmpclk) begin
    q <= #15 (level(d, half) > vref);
    if (half) sequence_errors++;
    if (!cal || rst) sequence_errors++;
  end

  // The sensor toggles its read phases during calibration too
  always @(posedge clk) begin
    shr_in <= $urandom_range(0, 1);
    shs_in <= $urandom_range(0, 1);
    rst_in <= $urandom_range(0, 1);
    if (!ready && (shr || shs)) sequence_errors++;
  end

  task automatic run_case(input real balance, input int expected);
    real error;
    int  cycles;
    vref = balance + 0.5;
    sequence_errors = 0;
    rst_n = 0;
    repeat (3) @(posedge clk);
    #1 rst_n = 1;
    if (!half || !rst || cal) sequence_errors++;
    cycles = 0;
    while (!ready && cycles < 1000) begin
      @(posedge clk);
      cycles++;
    end
    #1;
    error = level(d, half) - vref;
    if (ready && half && !cal && d == expected && error <= 0.5 && error >= -0.5
        && sequence_errors == 0) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL balance %0.2f: code %0d (expected %0d), error %0.2f LSB, half %b, ready %b, sequence errors %0d",
               balance, d, expected, error, half, ready, sequence_errors);
    end
  endtask

  int points[] = '{0, 1, 7, 20, 31, 32, 33, 45, 62};

  initial begin
    $display("SAR testbench: %0d balance points, both orders", points.size());

    // ascending neighbours: n + 0.3 then n + 0.7
    foreach (points[i]) begin
      run_case(points[i] + 0.3, points[i]);
      run_case(points[i] + 0.7, points[i] + 1);
    end

    // descending neighbours: n + 0.7 then n + 0.3
    for (int i = points.size() - 1; i >= 0; i--) begin
      run_case(points[i] + 0.7, points[i] + 1);
      run_case(points[i] + 0.3, points[i]);
    end

    // ends of the range
    run_case(63.3, 63);
    run_case(-0.3, 0);

    $display("failures = %0d", failed);
    $display("SAR: %0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
