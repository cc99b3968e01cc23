// Latch trip search for d_cosim
`timescale 1ns / 1ps

// One 7-bit bench search, started again for each trim code of the latch bench.
// Inputs: clk, rst_n, start, hit.
// Outputs: the code LSB first, then busy.
module scurve_latch_cosim (
    input  logic [0:3] inputs,
    output logic [0:7] outputs
);

  logic [6:0] code;
  logic       busy;

  trip_search #(.BITS(7), .DWELL(3)) search (
      .clk  (inputs[0]),
      .rst_n(inputs[1]),
      .start(inputs[2]),
      .slow (1'b0),
      .hit  (inputs[3]),
      .code (code),
      .busy (busy)
  );

  always_comb begin
    for (int i = 0; i < 7; i++) outputs[i] = code[i];
    outputs[7] = busy;
  end

endmodule
