// Segcal trim search
`timescale 1ns / 1ps

module segcal_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       hit,
    input  logic [4:0] thr_code,
    output logic [5:0] trim_p,
    output logic [5:0] trim_n,
    output logic [4:0] dac_code,
    output logic       busy
);

  typedef enum logic [1:0] {
    IDLE,
    SIGN,
    BITS
  } phase_t;

  phase_t     phase;
  logic       start_last;
  logic       calibrated;
  logic       side;
  logic [5:0] bank;
  logic [5:0] probe;

  logic       launch;
  logic       keep;
  logic       last_bit;
  logic [5:0] bank_next;

  // Decode the current decision
  assign bank      = side ? trim_p : trim_n;
  assign launch    = start && !start_last && phase == IDLE;
  assign keep      = hit == side;
  assign last_bit  = probe[0];
  assign bank_next = (keep ? bank : bank & ~probe) | (probe >> 1);

  // Search sequence
  // Every register moves on the falling edge, so a new trim settles while the
  // latch precharges and hit still holds the decision of the last rising edge.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase      <= IDLE;
      start_last <= 1'b0;
      calibrated <= 1'b0;
      side       <= 1'b0;
      trim_p     <= '0;
      trim_n     <= '0;
      probe      <= '0;
      busy       <= 1'b0;
      dac_code   <= '0;
    end else begin
      start_last <= start;

      case (phase)
        IDLE: begin
          if (launch) begin
            phase      <= SIGN;
            calibrated <= 1'b0;
            side       <= 1'b0;
            trim_p     <= '0;
            trim_n     <= '0;
            busy       <= 1'b1;
            dac_code   <= '0;
          end else if (calibrated) begin
            dac_code <= thr_code;
          end
        end

        // Take the sign with both banks empty, then try the MSB
        SIGN: begin
          phase  <= BITS;
          side   <= hit;
          trim_p <= hit ? 6'b100000 : '0;
          trim_n <= hit ? '0 : 6'b100000;
          probe  <= 6'b100000;
        end

        // Keep or clear the bit under test, then try the next one
        BITS: begin
          if (side) trim_p <= bank_next;
          else trim_n <= bank_next;

          if (last_bit) begin
            phase      <= IDLE;
            probe      <= '0;
            calibrated <= 1'b1;
            busy       <= 1'b0;
            dac_code   <= thr_code;
          end else begin
            probe <= probe >> 1;
          end
        end

        default: phase <= IDLE;
      endcase
    end
  end

endmodule
