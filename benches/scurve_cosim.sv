// S-curve bench logic for d_cosim
`timescale 1ns / 1ps

// Bisection of the pulse charge on the whole channel. It waits for a
// calibration to end, then runs one trial a bit: the amplifier is held in
// reset, released, given a pulse of the trial charge one period later, and
// the decision of the rising edge WAIT periods after the pulse counts. The
// result is the largest code that did not flag, so the threshold lies one
// code above it.
//
// amp_released is low while the amplifier is held in reset, so the lines that
// d_cosim holds at 0 before the first event keep it in reset at the
// operating point. sign holds the last decision taken with both banks empty
// while busy, which is the sign decision of the last search.
module scurve_sequencer #(
    parameter int BITS  = 8,
    parameter int RESET = 4,
    parameter int WAIT  = 5
) (
    input  logic            clk,
    input  logic            rst_n,
    input  logic            cal_busy,
    input  logic            hit,
    input  logic [5:0]      trim_p,
    input  logic [5:0]      trim_n,
    output logic            amp_released,
    output logic            window,
    output logic [BITS-1:0] charge,
    output logic            sign,
    output logic            done
);

  localparam logic [BITS-1:0] MIDDLE = 1 << (BITS - 1);
  localparam int RELEASE = RESET;
  localparam int PULSE = RESET + 1;
  localparam int DECIDE = RESET + 1 + WAIT;

  typedef enum logic [1:0] {
    CALIBRATION,
    TRIALS,
    FINISHED
  } phase_t;

  phase_t          phase;
  logic [BITS-1:0] probe;
  int unsigned     count;
  logic            started;
  logic            sign_decision;

  // Both banks are empty during busy only at a search's sign decision
  assign sign_decision = cal_busy && trim_p == '0 && trim_n == '0;

  // Move on the falling edge, as the calibration logic does, so the hit
  // line holds the decision of the rising edge before
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase        <= CALIBRATION;
      amp_released <= 1'b0;
      window       <= 1'b0;
      charge       <= '0;
      probe        <= '0;
      count        <= 0;
      started      <= 1'b0;
      sign         <= 1'b0;
      done         <= 1'b0;
    end else begin
      case (phase)
        // Keep each sign decision, and wait for busy to fall
        CALIBRATION: begin
          if (sign_decision) sign <= hit;
          if (cal_busy) begin
            started <= 1'b1;
          end else if (started) begin
            phase  <= TRIALS;
            charge <= MIDDLE;
            probe  <= MIDDLE;
            count  <= 1;
          end
        end

        // Reset, release, pulse, wait, decide
        TRIALS: begin
          count <= count + 1;
          if (count == RELEASE) amp_released <= 1'b1;
          if (count == PULSE) window <= 1'b1;
          if (count == PULSE + 1) window <= 1'b0;
          if (count == DECIDE) begin
            amp_released <= 1'b0;
            count        <= 1;
            probe        <= probe >> 1;
            charge       <= (hit ? charge & ~probe : charge) | (probe >> 1);
            if (probe[0]) phase <= FINISHED;
          end
        end

        // Flag the end once the last code has settled
        default: done <= 1'b1;
      endcase
    end
  end

endmodule

// Calibration logic and sequencer in one Icarus instance, because a second
// ivlng instance in the same ngspice run is refused and more than 32 output
// lines stall it.
// Inputs: the nine of segcal_cal_cosim.
// Outputs: the eighteen of segcal_cal_cosim, then amp_released, window, the
// charge code LSB first, sign and done.
module scurve_cosim (
    input  logic [0:8]  inputs,
    output logic [0:28] outputs
);

  logic [0:17] calibration;
  logic        amp_released;
  logic        window;
  logic [6:0]  charge;
  logic        sign;
  logic        done;

  segcal_cal_cosim logic_wrapper (
      .inputs (inputs),
      .outputs(calibration)
  );

  scurve_sequencer #(.BITS(7), .RESET(4), .WAIT(5)) sequencer (
      .clk         (inputs[0]),
      .rst_n       (inputs[1]),
      .cal_busy    (calibration[17]),
      .hit         (inputs[3]),
      .trim_p      ({calibration[5], calibration[4], calibration[3], calibration[2], calibration[1], calibration[0]}),
      .trim_n      ({calibration[11], calibration[10], calibration[9], calibration[8], calibration[7], calibration[6]}),
      .amp_released(amp_released),
      .window      (window),
      .charge      (charge),
      .sign        (sign),
      .done        (done)
  );

  always_comb begin
    outputs[0:17] = calibration;
    outputs[18]   = amp_released;
    outputs[19]   = window;
    for (int i = 0; i < 7; i++) outputs[20+i] = charge[i];
    outputs[27] = sign;
    outputs[28] = done;
  end

endmodule
