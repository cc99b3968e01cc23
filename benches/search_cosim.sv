// Three bench searches for d_cosim
`timescale 1ns / 1ps

// Inputs: clk, rst_n, start, then the three hit lines.
// Outputs: each search's code LSB first, then its busy, nine lines a search.
module search_cosim (
    input  logic [0:5]  inputs,
    output logic [0:26] outputs
);

  logic [7:0] code[3];
  logic       busy[3];

  for (genvar k = 0; k < 3; k++) begin : searches
    trip_search #(.BITS(8), .DWELL(3)) search (
        .clk  (inputs[0]),
        .rst_n(inputs[1]),
        .start(inputs[2]),
        .slow (1'b0),
        .hit  (inputs[3+k]),
        .code (code[k]),
        .busy (busy[k])
    );
  end

  always_comb begin
    for (int k = 0; k < 3; k++) begin
      for (int i = 0; i < 8; i++) outputs[9*k+i] = code[k][i];
      outputs[9*k+8] = busy[k];
    end
  end

endmodule
