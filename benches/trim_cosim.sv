// Trim bench logic for d_cosim
`timescale 1ns / 1ps

// The calibration logic and the bench search share one Icarus instance,
// because a second ivlng instance in the same ngspice run is refused, and
// the output vector stays within 32 lines, above which the run stalls.
// Inputs: the nine of segcal_cal_cosim, then search start and slow.
// Outputs: the eighteen of segcal_cal_cosim, the search code LSB first, busy.
module trim_cosim (
    input  logic [0:10] inputs,
    output logic [0:26] outputs
);

  logic [0:17] calibration;
  logic [7:0]  code;
  logic        busy;

  segcal_cal_cosim logic_wrapper (
      .inputs (inputs[0:8]),
      .outputs(calibration)
  );

  trip_search #(.BITS(8), .DWELL(2)) search (
      .clk  (inputs[0]),
      .rst_n(inputs[1]),
      .start(inputs[9]),
      .slow (inputs[10]),
      .hit  (inputs[3]),
      .code (code),
      .busy (busy)
  );

  always_comb begin
    outputs[0:17] = calibration;
    for (int i = 0; i < 8; i++) outputs[18+i] = code[i];
    outputs[26] = busy;
  end

endmodule
