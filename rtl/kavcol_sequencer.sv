// kavcol read sequencer

module kavcol_sequencer #(
  parameter int CYCLE_LENGTH = 80,   // 8 us at 10 MHz
  parameter int RST_END = 10,        // phases in cycles from the start of a read
  parameter int SHR_START = 12,
  parameter int SHR_END = 22,
  parameter int TX_START = 23,
  parameter int TX_END = 24,
  parameter int SHS_START = 25,
  parameter int SHS_END = 40
) (
  input  logic clk,
  input  logic rst_n,
  input  logic ready,
  output logic rst,
  output logic shr,
  output logic shs,
  output logic tx
);

  logic       reading;
  logic [6:0] step;
  logic [6:0] next_step;

  // cycle counter, held until READY
  always_comb begin
    if (!reading || step == 7'(CYCLE_LENGTH - 1)) next_step = '0;
    else next_step = step + 7'd1;
  end

  // Decode the next step into the output flops, so that every phase changes on a
  // clock edge and the switches see no decoder glitch.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reading <= 1'b0;
      step    <= '0;
      rst     <= 1'b0;
      shr     <= 1'b0;
      shs     <= 1'b0;
      tx      <= 1'b0;
    end else if (ready) begin
      reading <= 1'b1;
      step    <= next_step;
      rst     <= next_step < 7'(RST_END);
      shr     <= next_step >= 7'(SHR_START) && next_step < 7'(SHR_END);
      shs     <= next_step >= 7'(SHS_START) && next_step < 7'(SHS_END);
      tx      <= next_step >= 7'(TX_START) && next_step < 7'(TX_END);
    end
  end

endmodule
