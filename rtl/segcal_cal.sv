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

  // A code is signed by its bank: k units on trim_p is +k, on trim_n it is -k
  typedef struct packed {
    logic       side;
    logic [5:0] units;
  } code_t;

  // Registers that the decision can change
  typedef struct packed {
    phase_t     phase;
    logic       calibrated;
    logic       busy;
    logic       side;
    logic [5:0] trim_p;
    logic [5:0] trim_n;
    code_t      recent;
  } decided_t;

  typedef struct packed {
    decided_t   decided;
    logic [5:0] probe;
    logic [1:0] searches;
    code_t      largest;
  } state_t;

  state_t   state;
  state_t   after_high;
  state_t   after_low;
  state_t   state_next;
  decided_t decided_high;
  decided_t decided_low;
  decided_t chosen;
  logic     start_last;
  logic     launch;
  logic     clock_inverted;
  logic     clock_enable;
  logic     gated_clock;
  logic     clock_delay_first_out;
  logic     clock_delay_second_out;
  logic     register_clock;

  // Check that two codes differ by one step at most
  // Codes on opposite banks are that close only as 0 and 1.
  function automatic logic near(input code_t first, input code_t second);
    logic signed [6:0] difference;
    difference = $signed({1'b0, first.units}) - $signed({1'b0, second.units});
    if (first.side == second.side) return difference >= -7'sd1 && difference <= 7'sd1;
    return (first.units == 6'd0 && second.units <= 6'd1) || (second.units == 6'd0 && first.units <= 6'd1);
  endfunction

  function automatic code_t larger(input code_t first, input code_t second);
    return first.units >= second.units ? first : second;
  endfunction

  // Next state for one value of the decision
  function automatic state_t advance(input state_t now, input logic decision, input logic begin_search);
    state_t     next;
    logic       keep;
    logic [5:0] bank;
    logic [5:0] bank_next;
    code_t      found;
    logic       agree;
    code_t      loaded;

    next      = now;
    keep      = decision == now.decided.side;
    bank      = now.decided.side ? now.decided.trim_p : now.decided.trim_n;
    bank_next = (keep ? bank : bank & ~now.probe) | (now.probe >> 1);
    found     = {now.decided.side, bank_next};

    // Compare the finished search with the one before
    agree = now.searches != 2'd0 && near(found, now.decided.recent);

    // Load the larger of two codes that agree, or the largest of four that never did
    // A code n steps short of the right one leaves n to n + 1 steps of offset, and
    // one n steps past it leaves n - 1 to n, so a doubtful choice takes the larger.
    loaded = agree ? larger(found, now.decided.recent) : larger(now.largest, found);

    case (now.decided.phase)
      IDLE: begin
        if (begin_search) begin
          next.decided.phase      = SIGN;
          next.decided.calibrated = 1'b0;
          next.decided.busy       = 1'b1;
          next.decided.side       = 1'b0;
          next.decided.trim_p     = '0;
          next.decided.trim_n     = '0;
          next.decided.recent     = '0;
          next.searches           = '0;
          next.largest            = '0;
        end
      end

      // Take the sign with both banks empty, then try the MSB
      // The last search joins the largest code here, a cycle late, so that this
      // comparison stays off the decision.
      SIGN: begin
        next.decided.phase  = BITS;
        next.decided.side   = decision;
        next.decided.trim_p = decision ? 6'b100000 : '0;
        next.decided.trim_n = decision ? '0 : 6'b100000;
        next.probe          = 6'b100000;
        next.largest        = larger(now.largest, now.decided.recent);
      end

      // Keep or clear the bit under test, then try the next one
      BITS: begin
        if (!now.probe[0]) begin
          next.probe = now.probe >> 1;
          if (now.decided.side) next.decided.trim_p = bank_next;
          else next.decided.trim_n = bank_next;
        end else begin
          next.probe          = '0;
          next.searches       = now.searches + 2'd1;
          next.decided.recent = found;

          // Load the code and end calibration
          if (agree || now.searches == 2'd3) begin
            next.decided.phase      = IDLE;
            next.decided.calibrated = 1'b1;
            next.decided.busy       = 1'b0;
            next.decided.trim_p     = loaded.side ? loaded.units : '0;
            next.decided.trim_n     = loaded.side ? '0 : loaded.units;

          // Search again from empty banks
          end else begin
            next.decided.phase  = SIGN;
            next.decided.trim_p = '0;
            next.decided.trim_n = '0;
          end
        end
      end

      default: next.decided.phase = IDLE;
    endcase

    return next;
  endfunction

  // Work out both outcomes of the decision from registers alone
  // hit settles only about 1 ns before the falling edge at the slow corner, so it
  // must reach each register through nothing but the final selection below.
  assign launch     = start && !start_last && state.decided.phase == IDLE;
  assign after_high = advance(state, 1'b1, launch);
  assign after_low  = advance(state, 1'b0, launch);

  // Let hit pick the decided registers
  // The flow keeps segcal_select as a module of its own, so that synthesis cannot
  // fold hit back into the next-state logic.
  assign decided_high = after_high.decided;
  assign decided_low  = after_low.decided;

  for (genvar i = 0; i < $bits(decided_t); i++) begin : pick
    segcal_select bit_select (
        .select(hit),
        .high  (decided_high[i]),
        .low   (decided_low[i]),
        .chosen(chosen[i])
    );
  end

  // Take the other registers from either outcome, since they do not depend on the decision
  always_comb begin
    state_next         = after_low;
    state_next.decided = chosen;
  end

  // Gate the clock while idle
  // The registers move only during a search and when start changes, so the gate
  // opens for exactly those falling edges and start_last still holds start as it
  // was at the last falling edge. The gate takes the inverted clock, so its latch
  // is open while clk is high and samples the enable at the same falling edge as
  // the registers take their inputs.
  assign clock_inverted = ~clk;
  assign clock_enable   = state.decided.phase != IDLE || start != start_last;

  sg13g2_lgcp_1 clock_gate (
      .CLK (clock_inverted),
      .GATE(clock_enable),
      .GCLK(gated_clock)
  );

  // Delay the registers' edge
  // The latch's slowest decision (ss, 85 C, 0.1 mV past the trip with a full bank on the
  // winning side) sets hit as the clock falls, so three of the kit's delay cells move every
  // register about 1.6 ns (slow) or 0.7 ns (fast) past the falling edge. They sit behind the
  // gate, so they draw nothing while idle, and the trim lines still settle 2 ns before the next rise.
  sg13g2_dlygate4sd3_1 clock_delay_first (
      .A(gated_clock),
      .X(clock_delay_first_out)
  );
  sg13g2_dlygate4sd3_1 clock_delay_second (
      .A(clock_delay_first_out),
      .X(clock_delay_second_out)
  );
  sg13g2_dlygate4sd2_1 clock_delay_third (
      .A(clock_delay_second_out),
      .X(register_clock)
  );

  // Search sequence
  // Every register moves just after the falling edge, so a new trim settles while the
  // latch precharges and hit still holds the decision of the last rising edge.
  always_ff @(posedge register_clock or negedge rst_n) begin
    if (!rst_n) begin
      state      <= '0;
      start_last <= 1'b0;
    end else begin
      state      <= state_next;
      start_last <= start;
    end
  end

  // Pass thr_code to the DAC once calibrated
  // dac_code is a select rather than a register, so that a change of thr_code
  // while idle needs no clock.
  assign trim_p   = state.decided.trim_p;
  assign trim_n   = state.decided.trim_n;
  assign dac_code = state.decided.calibrated ? thr_code : 5'd0;
  assign busy     = state.decided.busy;

endmodule

// Decision select
module segcal_select (
    input  logic select,
    input  logic high,
    input  logic low,
    output logic chosen
);

  assign chosen = select ? high : low;

endmodule
