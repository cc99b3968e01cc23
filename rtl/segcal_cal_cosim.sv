// Segcal trim search for d_cosim
`timescale 1ns / 1ps

// The ranges ascend so that index k is the k-th node of the d_cosim
// instance's lists, because the Icarus shim maps the first node to the
// leftmost bit.
module segcal_cal_cosim (
    input  logic [0:8]  inputs,
    output logic [0:17] outputs
);

  logic [5:0] trim_p;
  logic [5:0] trim_n;
  logic [4:0] dac_code;
  logic       busy;

  segcal_cal logic_core (
      .clk     (inputs[0]),
      .rst_n   (inputs[1]),
      .start   (inputs[2]),
      .hit     (inputs[3]),
      .thr_code({inputs[8], inputs[7], inputs[6], inputs[5], inputs[4]}),
      .trim_p  (trim_p),
      .trim_n  (trim_n),
      .dac_code(dac_code),
      .busy    (busy)
  );

  // Order the outputs as trim_p0..5, trim_n0..5, code0..4, busy
  always_comb begin
    for (int i = 0; i < 6; i++) begin
      outputs[i]     = trim_p[i];
      outputs[6 + i] = trim_n[i];
    end
    for (int i = 0; i < 5; i++) outputs[12 + i] = dac_code[i];
    outputs[17] = busy;
  end

endmodule
