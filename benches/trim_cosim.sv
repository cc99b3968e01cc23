// Trim bench logic for d_cosim
`timescale 1ns / 1ps

// The calibration logic and the bench search share one Icarus instance,
// because a second ivlng instance in the same ngspice run is refused, and
// the output vector stays within 32 lines, above which the run stalls.
// Inputs: the nine of segcal_cal_cosim, then search start and slow.
// Outputs: the eighteen of segcal_cal_cosim, the search code LSB first, busy,
// and done, which rises when the fine search ends.
module trim_cosim (
    input  logic [0:10] inputs,
    output logic [0:27] outputs
);

  logic [0:17] calibration;
  logic [7:0]  code;
  logic        busy;
  logic        calibrating;
  logic        calibrated;
  logic        fine;

  segcal_cal_cosim logic_wrapper (
      .inputs (inputs[0:8]),
      .outputs(calibration)
  );

  // Start the search in the cycle after calibration's busy falls, or from the bench's start line
  assign calibrated = calibrating && !calibration[17];

  trip_search #(.BITS(8), .DWELL(2)) search (
      .clk  (inputs[0]),
      .rst_n(inputs[1]),
      .start(inputs[9] || calibrated),
      .slow (inputs[10]),
      .hit  (inputs[3]),
      .code (code),
      .busy (busy)
  );

  // Mark the search that runs at the fine step
  // fine is set one edge after the search starts, so done can't pulse as busy rises.
  always_ff @(negedge inputs[0] or negedge inputs[1]) begin
    if (!inputs[1]) begin
      calibrating <= 1'b0;
      fine        <= 1'b0;
    end else begin
      calibrating <= calibration[17];
      if (busy && !inputs[10]) fine <= 1'b1;
    end
  end

  always_comb begin
    outputs[0:17] = calibration;
    for (int i = 0; i < 8; i++) outputs[18+i] = code[i];
    outputs[26] = busy;
    outputs[27] = fine && !busy;
  end

endmodule
