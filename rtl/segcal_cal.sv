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

  phase_t            phase;
  logic              start_last;
  logic              calibrated;
  logic              side;
  logic [5:0]        probe;
  logic [1:0]        searches;
  logic signed [6:0] recent;
  logic signed [6:0] largest;

  logic              launch;
  logic              keep;
  logic              last_bit;
  logic [5:0]        bank;
  logic [5:0]        bank_next;
  logic signed [6:0] found;
  logic signed [7:0] difference;
  logic              agree;
  logic signed [6:0] load_code;
  logic [5:0]        load_p;
  logic [5:0]        load_n;

  // Signed codes: k on trim_p is +k, k on trim_n is -k
  function automatic logic [5:0] magnitude(input logic signed [6:0] code);
    return code < 0 ? 6'(-code) : 6'(code);
  endfunction

  function automatic logic signed [6:0] larger(input logic signed [6:0] first, input logic signed [6:0] second);
    return magnitude(first) >= magnitude(second) ? first : second;
  endfunction

  // Decode the current decision
  assign bank      = side ? trim_p : trim_n;
  assign launch    = start && !start_last && phase == IDLE;
  assign keep      = hit == side;
  assign last_bit  = probe[0];
  assign bank_next = (keep ? bank : bank & ~probe) | (probe >> 1);
  assign found     = side ? $signed({1'b0, bank_next}) : -$signed({1'b0, bank_next});

  // Compare the finished search with the one before
  assign difference = found - recent;
  assign agree      = searches != 2'd0 && difference >= -8'sd1 && difference <= 8'sd1;

  // Load the larger of two codes that agree, or the largest of four that never did
  // A code n steps short of the right one leaves n to n + 1 steps of offset, and
  // one n steps past it leaves n - 1 to n, so a doubtful choice takes the larger.
  assign load_code = agree ? larger(found, recent) : larger(largest, found);
  assign load_p    = load_code > 0 ? magnitude(load_code) : '0;
  assign load_n    = load_code < 0 ? magnitude(load_code) : '0;

  // Search sequence
  // Every register moves on the falling edge, so a new trim settles while the
  // latch precharges and hit still holds the decision of the last rising edge.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase         <= IDLE;
      start_last    <= 1'b0;
      calibrated    <= 1'b0;
      side          <= 1'b0;
      trim_p        <= '0;
      trim_n        <= '0;
      probe         <= '0;
      searches      <= '0;
      recent        <= '0;
      largest       <= '0;
      busy          <= 1'b0;
      dac_code      <= '0;
    end else begin
      start_last <= start;

      case (phase)
        IDLE: begin
          if (launch) begin
            phase         <= SIGN;
            calibrated    <= 1'b0;
            side          <= 1'b0;
            trim_p        <= '0;
            trim_n        <= '0;
            searches      <= '0;
            largest       <= '0;
            busy          <= 1'b1;
            dac_code      <= '0;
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
          if (!last_bit) begin
            probe <= probe >> 1;
            if (side) trim_p <= bank_next;
            else trim_n <= bank_next;

          // Load the code and end calibration
          end else if (agree || searches == 2'd3) begin
            phase      <= IDLE;
            probe      <= '0;
            calibrated <= 1'b1;
            busy       <= 1'b0;
            dac_code   <= thr_code;
            trim_p     <= load_p;
            trim_n     <= load_n;

          // Keep the code and search again from empty banks
          end else begin
            phase         <= SIGN;
            probe         <= '0;
            searches      <= searches + 2'd1;
            recent        <= found;
            largest       <= larger(largest, found);
            trim_p        <= '0;
            trim_n        <= '0;
          end
        end

        default: phase <= IDLE;
      endcase
    end
  end

endmodule
