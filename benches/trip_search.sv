// Bench trip search
`timescale 1ns / 1ps

// Successive approximation of a bench level against the latch decision.
// Code 2^(BITS-1) is the middle of the span. Each trial is held for DWELL
// clock periods, one more while slow is high, so that the chain settles,
// and only the decision of its last rising edge counts. The result is the
// largest code that did not flag, so the trip lies one code above it.
module trip_search #(
    parameter int BITS  = 8,
    parameter int DWELL = 2
) (
    input  logic            clk,
    input  logic            rst_n,
    input  logic            start,
    input  logic            slow,
    input  logic            hit,
    output logic [BITS-1:0] code,
    output logic            busy
);

  localparam logic [BITS-1:0] MIDDLE = 1 << (BITS - 1);

  logic            start_last;
  logic [BITS-1:0] probe;
  int unsigned     wait_count;

  // Move on the falling edge, as the calibration logic does, so the hit
  // line holds the decision of the rising edge before
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start_last <= 1'b0;
      code       <= MIDDLE;
      probe      <= '0;
      wait_count <= 0;
      busy       <= 1'b0;
    end else begin
      start_last <= start;

      if (start && !start_last && !busy) begin
        code       <= MIDDLE;
        probe      <= MIDDLE;
        wait_count <= 1;
        busy       <= 1'b1;
      end else if (busy && wait_count < DWELL + slow) begin
        wait_count <= wait_count + 1;
      end else if (busy) begin
        // Clear the bit under test above the trip, then try the next one
        wait_count <= 1;
        probe      <= probe >> 1;
        code       <= (hit ? code & ~probe : code) | (probe >> 1);
        if (probe[0]) busy <= 1'b0;
      end
    end
  end

endmodule
