// Bench trip search testbench
`timescale 1ns / 1ps

module trip_search_tb;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic       hit;
  logic [7:0] code;
  logic       busy;
  int         trip;
  logic       lagged = 1'b0;
  logic [7:0] code_before;
  logic [7:0] code_earlier;
  logic       lag_two = 1'b0;
  int         failures = 0;

  logic       slow = 1'b0;

  trip_search #(.BITS(8), .DWELL(2)) dut (.*);

  always #5 clk = ~clk;

  // Flag from the rising edge whenever the code under test is at or above the trip
  // In lagged mode the chain still shows the code of the edge before, or of
  // the edge before that, so only the last decision of each trial is right.
  always @(posedge clk) begin
    hit <= int'(lag_two ? code_earlier : lagged ? code_before : code) >= trip;
    code_before <= code;
    code_earlier <= code_before;
  end

  task automatic search(input int trip_code, input int expected);
    trip = trip_code;
    @(posedge clk) start = 1'b1;
    @(posedge clk) start = 1'b0;
    wait (busy);
    wait (!busy);
    @(posedge clk);
    if (int'(code) !== expected) begin
      $display("FAIL: trip %0d gave code %0d, expected %0d", trip_code, code, expected);
      failures++;
    end else begin
      $display("trip %0d: code %0d", trip_code, code);
    end
  endtask

  initial begin
    trip = 0;
    #22 rst_n = 1'b1;

    // Run trips on both sides of the middle, and both ends
    search(37, 36);
    search(200, 199);
    search(128, 127);
    search(129, 128);
    search(1, 0);
    search(0, 0);
    search(255, 254);
    search(256, 255);

    // Repeat with a chain that lags by one cycle
    lagged = 1'b1;
    search(37, 36);
    search(200, 199);
    search(90, 89);

    // Hold each trial one more period against a chain that lags by two
    slow = 1'b1;
    lag_two = 1'b1;
    search(150, 149);

    $display("failures = %0d", failures);
    $finish;
  end

  // Stop a search that never ends
  initial begin
    #20000 $display("FAIL: time-out");
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
