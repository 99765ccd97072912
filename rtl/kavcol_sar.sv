// kavcol trim search and read-phase gate

module kavcol_sar #(
  parameter int WAIT_CYCLES = 100,      // power-up wait, 10 us at 10 MHz
  parameter int RESET_CYCLES = 5,       // RST and CAL closed, 0.5 us
  parameter int INTEGRATE_CYCLES = 20,  // RST open, CAL closed, 2 us
  parameter int MID_CODE = 32
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       q,        // comparator: OUT above VREF
  input  logic       rst_in,   // read phases from the sensor
  input  logic       shr_in,
  input  logic       shs_in,
  output logic [5:0] d,
  output logic       half,
  output logic       cal,
  output logic       cmpclk,
  output logic       rst,
  output logic       shr,
  output logic       shs,
  output logic       ready
);

  typedef enum logic [2:0] {
    POWER_UP,
    TRIAL_RESET,
    TRIAL_INTEGRATE,
    TRIAL_COMPARE,
    TRIAL_DECIDE,
    DONE
  } state_t;

  state_t     state;
  logic [6:0] count;
  logic [5:0] code;
  logic [5:0] trial_bit;

  // search sequence
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= POWER_UP;
      count     <= '0;
      code      <= 6'(MID_CODE);
      trial_bit <= 6'b100000;
    end else begin
      case (state)
        POWER_UP: begin
          if (count == 7'(WAIT_CYCLES - 1)) begin
            state <= TRIAL_RESET;
            count <= '0;
            code  <= trial_bit;
          end else begin
            count <= count + 7'd1;
          end
        end

        TRIAL_RESET: begin
          if (count == 7'(RESET_CYCLES - 1)) begin
            state <= TRIAL_INTEGRATE;
            count <= '0;
          end else begin
            count <= count + 7'd1;
          end
        end

        TRIAL_INTEGRATE: begin
          if (count == 7'(INTEGRATE_CYCLES - 1)) begin
            state <= TRIAL_COMPARE;
            count <= '0;
          end else begin
            count <= count + 7'd1;
          end
        end

        TRIAL_COMPARE: state <= TRIAL_DECIDE;

        // Drop the trial bit if OUT rose above VREF: the reset level at this code is
        // then above the reference.
        TRIAL_DECIDE: begin
          if (trial_bit == 6'b000001) begin
            state <= DONE;
            if (q) code <= code & ~trial_bit;
          end else begin
            state     <= TRIAL_RESET;
            trial_bit <= trial_bit >> 1;
            code      <= (q ? (code & ~trial_bit) : code) | (trial_bit >> 1);
          end
        end

        default: state <= DONE;
      endcase
    end
  end

  // outputs
  always_comb begin
    d      = code;
    half   = (state == POWER_UP) || (state == DONE);
    cal    = (state != POWER_UP) && (state != DONE);
    cmpclk = (state == TRIAL_COMPARE);
    ready  = (state == DONE);
    rst    = (state == DONE) ? rst_in
             : (state == POWER_UP) || (state == TRIAL_RESET);
    shr    = ready && shr_in;
    shs    = ready && shs_in;
  end

endmodule
