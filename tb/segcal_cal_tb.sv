// Segcal trim search testbench
`timescale 1ns / 1ps

module segcal_cal_tb;

  localparam real HalfPeriod = 5.0;
  localparam real HitDelay = 1.5;
  localparam int  MaxCycles = 20;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic       hit = 1'b0;
  logic [4:0] thr_code = 5'd4;
  logic [5:0] trim_p;
  logic [5:0] trim_n;
  logic [4:0] dac_code;
  logic       busy;

  int failures = 0;
  int misses = 0;
  int decisions = 0;
  int search_cycles = 0;

  // Chain model
  // The offset is v(inp) - v(inn) at the latch as seen by the decision, so a
  // positive offset gives hit = 1. A unit on node p slows the inp side and
  // moves the offset down, a unit on node n moves it up.
  real offset_mv = 0.0;
  real step_mv = 1.0;
  real unit_ratio = 2.2 / 130.0;
  real disturb_mv = 0.0;
  bit  disturb_next = 1'b0;
  bit  random_hits = 1'b0;

  segcal_cal dut (.*);

  always #(HalfPeriod) clk = ~clk;

  function automatic real shift_mv(input int code);
    return step_mv * code / (1.0 + unit_ratio * code);
  endfunction

  function automatic real residue_mv(input logic [5:0] p, input logic [5:0] n);
    return offset_mv - shift_mv(p) + shift_mv(n);
  endfunction

  // Find the code a search must reach on the given side
  function automatic int best_code(input bit to_p);
    int best = 0;
    for (int k = 0; k < 64; k++) begin
      if (to_p ? (offset_mv - shift_mv(k) > 0.0) : (offset_mv + shift_mv(k) <= 0.0)) best = k;
    end
    return best;
  endfunction

  function automatic real largest_step_mv();
    return shift_mv(1);
  endfunction

  task automatic fail(input string what);
    failures++;
    $display("  FAIL at %.1f ns: %s", $realtime, what);
  endtask

  // Decide at each rising edge
  always @(posedge clk) begin
    real level;
    level = residue_mv(trim_p, trim_n);
    if (disturb_next) begin
      level += disturb_mv;
      disturb_next = 1'b0;
    end
    if (random_hits) hit <= #(HitDelay) 1'($urandom);
    else hit <= #(HitDelay) level > 0.0;
    if (busy === 1'b1) decisions++;
  end

  // Check that outputs move only while the latch precharges
  always @(trim_p, trim_n, dac_code, busy) begin
    if ($time > 0 && clk === 1'b1 && rst_n === 1'b1) fail("an output changed while clk was high");
  end

  // Check that the DAC is held at code 0 during the search
  always @(negedge clk) begin
    #0.2;
    if (busy === 1'b1 && dac_code !== 5'd0) fail($sformatf("dac_code %0d while busy", dac_code));
  end

  // Run one search and judge it
  task automatic search(input string name, input real offset, input real disturbance = 0.0,
                        input bit may_miss = 1'b0, input bit hold_start = 1'b0);
    bit  to_p;
    int  want;
    int  got;
    real residue;
    bit  in_range;
    bit  settled;

    offset_mv = offset;
    disturb_mv = disturbance;
    decisions = 0;

    @(posedge clk);
    #1 start = 1'b1;
    disturb_next = disturbance != 0.0;

    @(negedge clk);
    #0.1;
    if (busy !== 1'b1) fail("busy did not rise at the falling edge after start");
    if (!hold_start) start = 1'b0;

    search_cycles = 0;
    while (busy === 1'b1 && search_cycles < MaxCycles) begin
      @(negedge clk);
      #0.1;
      search_cycles++;
    end

    // Compare with the chain model
    to_p = offset_mv + disturbance > 0.0;
    got = trim_p != 0 ? int'(trim_p) : int'(trim_n);
    want = best_code(to_p);
    residue = residue_mv(trim_p, trim_n);
    in_range = offset_mv < shift_mv(63) && offset_mv > -shift_mv(63);
    settled = residue <= largest_step_mv() && residue >= -largest_step_mv();

    $display("%-22s offset %7.2f mV  trim_p %2d  trim_n %2d  residue %7.3f mV  %0d cycles, %0d decisions",
             name, offset_mv, trim_p, trim_n, residue, search_cycles, decisions);

    if (search_cycles != 7) fail($sformatf("search took %0d cycles, 7 expected", search_cycles));
    if (decisions != 7) fail($sformatf("%0d decisions taken, 7 expected", decisions));
    if (dac_code !== thr_code) fail($sformatf("dac_code %0d after the search, thr_code %0d", dac_code, thr_code));

    if (may_miss) begin
      if (settled) $display("  passed although a miss is allowed here");
      else begin
        misses++;
        $display("  expected miss: the single search can't recover a disturbed sign decision");
      end
    end else begin
      if (to_p && trim_n != 0) fail("trim_n set although the sign selects trim_p");
      if (!to_p && trim_p != 0) fail("trim_p set although the sign selects trim_n");
      if (got != want) fail($sformatf("code %0d, the model gives %0d", got, want));
      if (in_range && !settled) fail("residue larger than one step");
      if (!in_range) $display("  beyond the trim range, code %0d expected", want);
    end
  endtask

  // Check that the code holds while hits keep arriving
  task automatic hold_check(input int cycles);
    logic [5:0] held_p;
    logic [5:0] held_n;
    held_p = trim_p;
    held_n = trim_n;
    random_hits = 1'b1;
    repeat (cycles) @(negedge clk);
    #0.1;
    random_hits = 1'b0;
    if (trim_p !== held_p || trim_n !== held_n) fail("the code moved after the search");
    if (busy !== 1'b0) fail("busy rose without a start");
  endtask

  initial begin
    $display("segcal_cal testbench");

    // Release reset
    repeat (3) @(negedge clk);
    if (trim_p !== 0 || trim_n !== 0 || dac_code !== 0 || busy !== 0) fail("outputs not cleared by reset");
    #2 rst_n = 1'b1;
    repeat (2) @(negedge clk);
    #0.1;
    if (dac_code !== 0) fail("dac_code left 0 before any search");

    // Sweep offsets at the typical step law
    $display("step law: %.2f mV first unit, Cu/C0 %.4f, range %.2f mV", step_mv, unit_ratio, shift_mv(63));
    search("vlo 6 mV below", -6.0);
    hold_check(12);
    search("vlo 3 mV above", 3.0);
    hold_check(12);
    search("zero", 0.0);
    search("small positive", 0.4);
    search("small negative", -0.4);
    search("mid positive", 17.3);
    search("mid negative", -22.6);
    search("range edge positive", 29.8);
    search("range edge negative", -29.8);
    search("beyond range positive", 45.0);
    search("beyond range negative", -60.0);
    search("start held high", 11.1, 0.0, 1'b0, 1'b1);
    hold_check(12);

    // Hold start low over a falling edge so the next rising edge counts
    start = 1'b0;
    @(negedge clk);

    // Repeat at a compressed step law
    step_mv = 0.9;
    unit_ratio = 2.2 / 100.0;
    $display("step law: %.2f mV first unit, Cu/C0 %.4f, range %.2f mV", step_mv, unit_ratio, shift_mv(63));
    search("vlo 6 mV below", -6.0);
    search("vlo 3 mV above", 3.0);
    search("mid positive", 14.7);
    search("beyond range negative", -30.0);
    step_mv = 1.0;
    unit_ratio = 2.2 / 130.0;

    // Follow thr_code once calibrated
    thr_code = 5'd9;
    @(negedge clk);
    #0.1;
    if (dac_code !== 5'd9) fail("dac_code did not follow thr_code after the search");
    thr_code = 5'd4;

    // Clear everything on reset during a search
    offset_mv = -12.0;
    @(posedge clk);
    #1 start = 1'b1;
    repeat (4) @(negedge clk);
    start = 1'b0;
    #2 rst_n = 1'b0;
    #0.1;
    if (trim_p !== 0 || trim_n !== 0 || dac_code !== 0 || busy !== 0) fail("reset during the search left an output set");
    else $display("reset during the search clears every output");
    repeat (2) @(negedge clk);
    #2 rst_n = 1'b1;
    @(negedge clk);
    #0.1;
    if (dac_code !== 0) fail("dac_code left 0 after reset without a search");

    // Disturb the sign decision
    search("hit on sign decision", -3.0, 5.0, 1'b1);

    $display("expected misses = %0d", misses);
    $display("failures = %0d", failures);
    if (failures > 0) $fatal(1, "segcal_cal testbench failed");
    $finish;
  end

  // Bound the run
  initial begin
    #20000;
    fail("testbench timed out");
    $display("failures = %0d", failures);
    $fatal(1, "segcal_cal testbench timed out");
  end

endmodule
