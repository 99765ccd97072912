// kavcol logic top

module kavcol_control (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       q,
  output logic [5:0] d,
  output logic       half,
  output logic       cal,
  output logic       cmpclk,
  output logic       rst,
  output logic       shr,
  output logic       shs,
  output logic       tx,
  output logic       ready
);

  logic read_rst, read_shr, read_shs;
  logic [1:0] release_stages;
  logic reset_n;

  // Release the reset through two flops, so that every flop of the logic leaves reset
  // on the same clock edge even though the power-on reset comes with no clock. It
  // delays READY and the read cycle by two clock periods.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) release_stages <= 2'b00;
    else release_stages <= {release_stages[0], 1'b1};
  end
  assign reset_n = release_stages[1];

  // The SAR keeps its own gate on the read phases, so RST, SHR and SHS reach the
  // channel only after READY even if the sequencer were to start early.
  kavcol_sar sar (
    .clk, .rst_n(reset_n), .q,
    .rst_in(read_rst), .shr_in(read_shr), .shs_in(read_shs),
    .d, .half, .cal, .cmpclk, .rst, .shr, .shs, .ready
  );

  kavcol_sequencer sequencer (
    .clk, .rst_n(reset_n), .ready,
    .rst(read_rst), .shr(read_shr), .shs(read_shs), .tx
  );

endmodule
