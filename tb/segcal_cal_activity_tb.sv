// Segcal calibration activity
`timescale 1ns / 1ps

// Runs calibrations back to back on random decisions and dumps every net of
// the logic, so that the flow can take its calibrating power from real
// activity. The flow runs it on the RTL and on the routed netlist and compares
// what each prints.
module segcal_cal_activity_tb;

  localparam int Calibrations = 10;
  localparam int MaxCycles = 40;

  logic        clk = 1'b1;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic        hit = 1'b0;
  logic [4:0]  thr_code = 5'd4;
  logic [5:0]  trim_p;
  logic [5:0]  trim_n;
  logic [4:0]  dac_code;
  logic        busy;
  logic [15:0] decisions = 16'hace1;
  string       vcd_file;

  segcal_cal dut (
      .clk     (clk),
      .rst_n   (rst_n),
      .start   (start),
      .hit     (hit),
      .thr_code(thr_code),
      .trim_p  (trim_p),
      .trim_n  (trim_n),
      .dac_code(dac_code),
      .busy    (busy)
  );

  always #5 clk = ~clk;

  // Decide at random, 4 ns after each rising edge as the latch does
  always @(posedge clk) begin
    decisions <= {decisions[14:0], decisions[15] ^ decisions[13] ^ decisions[12] ^ decisions[10]};
    hit <= #4 decisions[0];
  end

  initial begin
    int cycles;

    if (!$value$plusargs("vcd=%s", vcd_file)) vcd_file = "activity.vcd";
    $dumpfile(vcd_file);
    $dumpvars(0, dut);
    #2 rst_n = 1'b1;

    // Start each calibration at the first falling edge after the last one ended
    for (int number = 1; number <= Calibrations; number++) begin
      #4 start = 1'b1;
      @(negedge clk);
      #1 start = 1'b0;
      cycles = 1;
      while (busy === 1'b1 && cycles < MaxCycles) begin
        @(negedge clk);
        cycles++;
      end
      #1;
      $display("calibration %0d: %0d cycles, trim_p %0d, trim_n %0d, dac_code %0d, busy %b",
               number, cycles, trim_p, trim_n, dac_code, busy);
      @(posedge clk);
    end
    $finish;
  end

endmodule
