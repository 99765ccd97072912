// kavcol trim search and read-phase gate

module kavcol_sar #(
  parameter int WAIT_CYCLES = 100,      // power-up wait, 10 us at 10 MHz
  parameter int RESET_CYCLES = 20,      // RST and CAL closed, 2 us, DAC settling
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
  state_t     next_state;
  logic [6:0] count;
  logic [6:0] next_count;
  logic [5:0] code;
  logic [5:0] next_code;
  logic [5:0] trial_bit;
  logic [5:0] next_trial_bit;
  logic       hold_reset, calibrating, comparing, trimmed;

  // search sequence
  always_comb begin
    next_state     = state;
    next_count     = count;
    next_code      = code;
    next_trial_bit = trial_bit;
    case (state)
      POWER_UP: begin
        if (count == 7'(WAIT_CYCLES - 1)) begin
          next_state = TRIAL_RESET;
          next_count = '0;
          next_code  = trial_bit;
        end else begin
          next_count = count + 7'd1;
        end
      end

      TRIAL_RESET: begin
        if (count == 7'(RESET_CYCLES - 1)) begin
          next_state = TRIAL_INTEGRATE;
          next_count = '0;
        end else begin
          next_count = count + 7'd1;
        end
      end

      TRIAL_INTEGRATE: begin
        if (count == 7'(INTEGRATE_CYCLES - 1)) begin
          next_state = TRIAL_COMPARE;
          next_count = '0;
        end else begin
          next_count = count + 7'd1;
        end
      end

      TRIAL_COMPARE: next_state = TRIAL_DECIDE;

      // Drop the trial bit if OUT rose above VREF: the reset level at this code is
      // then above the reference.
      TRIAL_DECIDE: begin
        if (trial_bit == 6'b000001) begin
          next_state = DONE;
          if (q) next_code = code & ~trial_bit;
        end else begin
          next_state     = TRIAL_RESET;
          next_trial_bit = trial_bit >> 1;
          next_code      = (q ? (code & ~trial_bit) : code) | (trial_bit >> 1);
        end
      end

      default: next_state = DONE;
    endcase
  end

  // Decode the next state into flops, so that the switches and the comparator clock
  // change only on clock edges and never see a decoder glitch. CAL, HALF and READY
  // change one clock after the last decision is taken, because CAL also forces the
  // comparator's output low and must not race the edge that samples it.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= POWER_UP;
      count       <= '0;
      code        <= 6'(MID_CODE);
      trial_bit   <= 6'b100000;
      hold_reset  <= 1'b1;
      calibrating <= 1'b0;
      comparing    <= 1'b0;
      trimmed     <= 1'b0;
    end else begin
      state       <= next_state;
      count       <= next_count;
      code        <= next_code;
      trial_bit   <= next_trial_bit;
      hold_reset  <= (next_state == POWER_UP) || (next_state == TRIAL_RESET);
      calibrating <= (next_state != POWER_UP) && (state != DONE);
      comparing    <= next_state == TRIAL_COMPARE;
      trimmed     <= state == DONE;
    end
  end

  // outputs
  // The read phases come from registers too, and are low until READY, so the
  // selection below switches only between quiet inputs.
  always_comb begin
    d      = code;
    half   = !calibrating;
    cal    = calibrating;
    cmpclk = comparing;
    ready  = trimmed;
    rst    = trimmed ? rst_in : hold_reset;
    shr    = trimmed && shr_in;
    shs    = trimmed && shs_in;
  end

endmodule
