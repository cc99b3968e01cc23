// S-curve sequencer testbench
`timescale 1ns / 1ps

// A stand-in calibration runs two searches whose sign decisions may differ,
// and a stand-in channel gives the right decision only from the fourth rising
// edge after the pulse and the opposite one before. The sequencer must wait
// for busy to fall, end on the largest code that does not flag, and keep the
// sign of the last search.
module scurve_sequencer_tb;

  localparam int RESET = 4;
  localparam int WAIT = 5;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       cal_busy = 1'b0;
  logic       cal_hit = 1'b0;
  logic [5:0] trim_p = '0;
  logic [5:0] trim_n = '0;
  logic       hit;
  logic       amp_released;
  logic       window;
  logic [7:0] charge;
  logic       sign;
  logic       done;

  int         failures = 0;
  int         threshold;
  int         held;
  int         settled;
  logic       decision = 1'b0;
  realtime    busy_fell;
  realtime    released_at;

  scurve_sequencer #(.BITS(8), .RESET(RESET), .WAIT(WAIT)) dut (
      .clk         (clk),
      .rst_n       (rst_n),
      .cal_busy    (cal_busy),
      .hit         (hit),
      .trim_p      (trim_p),
      .trim_n      (trim_n),
      .amp_released(amp_released),
      .window      (window),
      .charge      (charge),
      .sign        (sign),
      .done        (done)
  );

  always #5 clk = ~clk;

  // Stand-in channel: the pulse charge is held from the window until reset
  // and counts from the fourth rising edge after the window closes.
  always @(posedge window) held = charge;
  always @(negedge window) settled = 0;
  always @(posedge clk) begin
    if (!amp_released) begin
      held     = 0;
      settled  = -1;
      decision <= 1'b0;
    end else if (settled >= 0) begin
      settled = settled + 1;
      decision <= settled >= WAIT - 1 ? held > threshold : !(held > threshold);
    end
  end
  assign hit = cal_busy ? cal_hit : decision;

  // Check each release against the end of busy and each pulse against its release
  always @(negedge cal_busy) busy_fell = $realtime;
  always @(posedge amp_released) begin
    released_at = $realtime;
    if (cal_busy || busy_fell == 0) begin
      $display("FAIL: released at %0t while calibration runs", $realtime);
      failures++;
    end
  end
  always @(posedge window) begin
    if ($realtime - released_at != 10) begin
      $display("FAIL: pulse %0t ns after its release", $realtime - released_at);
      failures++;
    end
  end

  // Two searches of seven decisions with a sign decision each on empty banks
  task automatic calibrate(input logic first_sign, input logic last_sign);
    @(posedge clk);
    cal_busy = 1'b1;
    for (int search = 0; search < 2; search++) begin
      trim_p  = '0;
      trim_n  = '0;
      cal_hit = search == 0 ? first_sign : last_sign;
      @(posedge clk);
      trim_p  = 6'b100000;
      cal_hit = !cal_hit;
      repeat (6) @(posedge clk);
    end
    trim_p   = '0;
    cal_busy = 1'b0;
  endtask

  task automatic run(input int level, input logic first_sign, input logic last_sign, input int expected);
    threshold = level;
    busy_fell = 0;
    rst_n = 1'b0;
    #12 rst_n = 1'b1;
    calibrate(first_sign, last_sign);
    wait (done);
    if (charge !== expected[7:0]) begin
      $display("FAIL: threshold %0d ended on code %0d, not %0d", level, charge, expected);
      failures++;
    end else $display("threshold %0d: code %0d", level, charge);
    if (sign !== last_sign) begin
      $display("FAIL: sign %b, the last search gave %b", sign, last_sign);
      failures++;
    end
  endtask

  initial begin
    $display("running the s-curve sequencer testbench");
    run(91, 1'b0, 1'b1, 91);
    run(200, 1'b1, 1'b0, 200);
    run(0, 1'b0, 1'b1, 0);
    run(-1, 1'b1, 1'b1, 0);
    run(255, 1'b0, 1'b0, 255);
    if (failures == 0) $display("PASS");
    else $display("FAILED %0d checks", failures);
    $finish;
  end

endmodule
