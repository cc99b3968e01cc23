// Segcal trim search reset test
`timescale 1ns / 1ps

module segcal_cal_reset_tb;

  logic       clk = 1'bx;
  logic       rst_n = 1'bx;
  logic       start = 1'bx;
  logic       hit = 1'bx;
  logic [4:0] thr_code = 5'bx;
  logic [5:0] trim_p;
  logic [5:0] trim_n;
  logic [4:0] dac_code;
  logic       busy;

  int unknowns = 0;
  int checks = 0;

  segcal_cal dut (.*);

  function automatic int count_unknown();
    logic [17:0] outputs;
    int count = 0;
    outputs = {trim_p, trim_n, dac_code, busy};
    for (int i = 0; i < 18; i++) if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) count++;
    return count;
  endfunction

  task automatic check(input string where);
    int count;
    count = count_unknown();
    checks++;
    unknowns += count;
    if (count > 0) $display("  %0d unknown outputs %s at %.1f ns", count, where, $realtime);
  endtask

  task automatic cycle();
    #5 clk = 1'b1;
    hit = 1'($urandom);
    #5 clk = 1'b0;
  endtask

  initial begin
    int pre_reset;
    $display("segcal_cal reset test");

    // Confirm that unknown outputs can be seen at all
    #1;
    pre_reset = count_unknown();
    $display("%0d unknown outputs before reset", pre_reset);

    // Assert reset with every input unknown
    #2 rst_n = 1'b0;
    #1 check("in reset, inputs unknown");

    // Toggle random inputs while reset holds
    repeat (16) begin
      #2.5;
      clk = 1'($urandom);
      start = 1'($urandom);
      hit = 1'($urandom);
      thr_code = 5'($urandom);
      check("in reset, inputs random");
    end

    // Release with start low and the clock running
    clk = 1'b0;
    start = 1'b0;
    #5 rst_n = 1'b1;
    repeat (10) begin
      cycle();
      thr_code = 5'($urandom);
      check("after release, idle");
    end

    // Run a search on random decisions
    start = 1'b1;
    repeat (12) begin
      cycle();
      check("during and after a search");
    end
    start = 1'b0;

    $display("%0d checks", checks);
    if (pre_reset == 0) begin
      $display("the outputs were known before reset, so the test can't see unknowns");
      unknowns = unknowns + 18;
    end
    $display("reset_unknowns = %0d", unknowns);
    // End normally on unknown outputs, so that the count above is the figure that is judged
    if (unknowns > 0) $display("segcal_cal reset test found %0d unknown outputs", unknowns);
    $finish;
  end

endmodule
