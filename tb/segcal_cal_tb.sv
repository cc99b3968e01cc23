// Segcal trim search testbench
`timescale 1ns / 1ps

module segcal_cal_tb;

  localparam real HalfPeriod = 5.0;
  localparam real HitDelay = 1.5;
  localparam int  Decisions = 7;
  localparam int  MaxSearches = 4;
  localparam int  MaxCycles = Decisions * MaxSearches + 4;
  localparam real NoiseSigmas = 4.0;
  localparam int  IdleCycles = 40;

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
  int noise_seed = 1;
  int search_counts[1:MaxSearches];
  int busy_restarts[2] = '{3, 2 * Decisions - 1};

  // Chain model
  // The offset is v(inp) - v(inn) at the latch referred to amp_out, so a
  // positive offset gives hit = 1. A unit on node p moves the offset down, a
  // unit on node n moves it up, each by the model's bank law.
  string       law_source;
  string       law_corner;
  real         unit_ratio;
  real         noise_mv;
  real         hit_mv;
  real         shift_mv[0:63];
  string       case_name;
  real         offset_mv = 0.0;
  logic [Decisions*MaxSearches-1:0] hits_up = '0;
  logic [Decisions*MaxSearches-1:0] hits_down = '0;
  bit          judged;
  bit          random_hits = 1'b0;

  `include "chain.svh"

  // Reference search, run on the decisions that the bench delivers
  int decision_count;
  bit reference_side;
  int reference_code;
  int found[0:MaxSearches-1];
  int finished;
  bit reference_done;
  int reference_load;
  int trial_errors;

  // Idle watch
  int idle_windows = 0;
  int idle_cycles = 0;
  int register_moves = 0;
  int gated_edges = 0;
  int idle_edges = 0;
  bit watching_idle = 1'b0;
  int gated_rises = 0;

  segcal_cal dut (.*);

  always #(HalfPeriod) clk = ~clk;

  task automatic set_case(input string name, input real offset, input logic [Decisions*MaxSearches-1:0] up,
                          input logic [Decisions*MaxSearches-1:0] down, input bit judge);
    case_name = name;
    offset_mv = offset;
    hits_up = up;
    hits_down = down;
    judged = judge;
  endtask

  function automatic real residue_mv(input logic [5:0] p, input logic [5:0] n);
    return offset_mv - shift_mv[p] + shift_mv[n];
  endfunction

  function automatic int signed_code(input logic [5:0] p, input logic [5:0] n);
    return p != 0 ? int'(p) : -int'(n);
  endfunction

  function automatic int magnitude(input int code);
    return code < 0 ? -code : code;
  endfunction

  task automatic fail(input string what);
    failures++;
    $display("  FAIL at %.1f ns: %s", $realtime, what);
  endtask

  task automatic begin_reference();
    decision_count = 0;
    finished = 0;
    reference_done = 1'b0;
    reference_code = 0;
    reference_side = 1'b0;
    trial_errors = 0;
  endtask

  function automatic int larger(input int first, input int second);
    return magnitude(first) >= magnitude(second) ? first : second;
  endfunction

  // Apply the rule to the searches finished so far
  // Two successive codes within one step end calibration with the larger one.
  // Four that never agree end it with the largest, the earliest on a tie.
  task automatic close_search();
    found[finished] = reference_side ? reference_code : -reference_code;
    finished++;
    if (finished > 1 && magnitude(found[finished-1] - found[finished-2]) <= 1) begin
      reference_done = 1'b1;
      reference_load = larger(found[finished-1], found[finished-2]);
    end else if (finished == MaxSearches) begin
      reference_done = 1'b1;
      reference_load = found[0];
      for (int i = 1; i < MaxSearches; i++) if (magnitude(found[i]) > magnitude(reference_load)) reference_load = found[i];
    end
  endtask

  // Decide at each rising edge, and follow the search in the reference
  always @(posedge clk) begin
    real level;
    int  position;
    int  trial;
    bit  decision;

    level = residue_mv(trim_p, trim_n) + noise_mv * $dist_normal(noise_seed, 0, 1000000) / 1.0e6;

    if (busy === 1'b1) begin
      position = decision_count % Decisions;

      // Check the banks against the trial of the reference
      trial = position == 0 ? 0 : reference_code | (1 << (Decisions - 1 - position));
      if (reference_done || decision_count >= Decisions * MaxSearches) begin
        fail($sformatf("decision %0d taken after the rule had ended the calibration", decision_count));
      end else if ((reference_side ? trim_p : trim_n) !== 6'(trial) || (reference_side ? trim_n : trim_p) !== 6'd0) begin
        if (trial_errors == 0)
          fail($sformatf("search %0d decision %0d: trim_p %0d, trim_n %0d, the reference tries %0d on trim_%s",
                         decision_count / Decisions + 1, position, trim_p, trim_n, trial, reference_side ? "p" : "n"));
        trial_errors++;
      end

      if (hits_up[decision_count]) level += hit_mv;
      if (hits_down[decision_count]) level -= hit_mv;
      decision = level > 0.0;

      if (position == 0) begin
        reference_side = decision;
        reference_code = 0;
      end else if (decision == reference_side) begin
        reference_code = trial;
      end else begin
        reference_code = trial & ~(1 << (Decisions - 1 - position));
      end
      if (position == Decisions - 1) close_search();
      decision_count++;
    end else begin
      decision = level > 0.0;
    end

    if (random_hits) hit <= #(HitDelay) 1'($urandom);
    else hit <= #(HitDelay) decision;
  end

  // Count the edges of the gated clock
  always @(dut.gated_clock) begin
    if (watching_idle) gated_edges++;
    if (dut.gated_clock === 1'b1) gated_rises++;
  end

  // Check that outputs move only while the latch precharges
  always @(trim_p, trim_n, dac_code, busy) begin
    if ($time > 0 && clk === 1'b1 && rst_n === 1'b1) fail("an output changed while clk was high");
  end

  // Check that the DAC is held at code 0 during calibration
  always @(negedge clk) begin
    #0.2;
    if (busy === 1'b1 && dac_code !== 5'd0) fail($sformatf("dac_code %0d while busy", dac_code));
  end

  // Run one calibration and judge it
  task automatic calibrate(input bit hold_start = 1'b0, input int restart_at = 0);
    int  cycles;
    int  loaded;
    real residue;
    real bound;
    bit  in_range;
    string codes;
    int  rises;

    begin_reference();

    @(posedge clk);
    #1 start = 1'b1;
    rises = gated_rises;

    @(negedge clk);
    #0.1;
    if (busy !== 1'b1) fail("busy did not rise at the falling edge after start");
    if (!hold_start) start = 1'b0;

    cycles = 0;
    while (busy === 1'b1 && cycles < MaxCycles) begin
      @(negedge clk);
      #0.1;
      cycles++;

      // Pulse start again while busy
      if (restart_at != 0 && cycles == restart_at) start = 1'b1;
      if (restart_at != 0 && cycles == restart_at + 1) start = 1'b0;
    end
    if (restart_at != 0) start = 1'b0;

    // Check that the gated clock ran for the launch and every decision
    rises = gated_rises - rises;
    if (rises != cycles + 1) fail($sformatf("%0d gated clock edges in a calibration of %0d cycles", rises, cycles));

    // Compare with the rule and the chain model
    loaded = signed_code(trim_p, trim_n);
    residue = residue_mv(trim_p, trim_n);
    in_range = offset_mv < shift_mv[63] && offset_mv > -shift_mv[63];
    // Allow the largest step and four sigma of noise, since a decision that
    // close to its trip can go either way and the search then ends one code off
    bound = shift_mv[1] + NoiseSigmas * noise_mv;
    codes = "";
    for (int i = 0; i < finished; i++) codes = {codes, $sformatf(" %0d", found[i])};

    $display("  %-32s %7.2f mV  searches%-12s  trim_p %2d  trim_n %2d  residue %7.3f mV  %0d cycles",
             case_name, offset_mv, codes, trim_p, trim_n, residue, cycles);

    if (finished >= 1 && finished <= MaxSearches) search_counts[finished]++;
    if (busy !== 1'b0) fail($sformatf("busy still high after %0d cycles", cycles));
    if (!reference_done) fail($sformatf("busy fell after %0d searches, before two agreed", finished));
    if (cycles != Decisions * finished) fail($sformatf("%0d cycles for %0d searches", cycles, finished));
    if (decision_count != Decisions * finished) fail($sformatf("%0d decisions for %0d searches", decision_count, finished));
    if (trim_p != 0 && trim_n != 0) fail("both banks set");
    if (reference_done && loaded != reference_load) fail($sformatf("code %0d loaded, the rule gives %0d", loaded, reference_load));
    if (dac_code !== thr_code) fail($sformatf("dac_code %0d after calibration, thr_code %0d", dac_code, thr_code));

    if (!judged) begin
      $display("    residue not judged: hits in two or more searches can leave a wrong code");
    end else if (in_range) begin
      if (residue > bound || residue < -bound) fail($sformatf("residue %.3f mV beyond %.3f mV", residue, bound));
    end else begin
      if (offset_mv > 0.0 && trim_p != 6'd63) fail("trim_p is not at full code beyond the range");
      if (offset_mv < 0.0 && trim_n != 6'd63) fail("trim_n is not at full code beyond the range");
    end
  endtask

  // Check that nothing moves while idle
  // hit and thr_code toggle at random in every cycle. No register may change and
  // the gated clock must stay low, while dac_code follows thr_code once calibrated.
  // The window opens at the rising edge after the last search edge, where the
  // gated clock falls for the last time.
  task automatic idle_check(input int cycles);
    logic [5:0] held_p;
    logic [5:0] held_n;
    logic [$bits(dut.state)-1:0] held_state;
    logic held_start;
    logic [4:0] saved_thr;
    int moves;
    int edges;

    @(posedge clk);
    #0.1;
    held_p = trim_p;
    held_n = trim_n;
    held_state = dut.state;
    held_start = dut.start_last;
    saved_thr = thr_code;
    if (dut.gated_clock !== 1'b0) fail("the gated clock is not low at the start of an idle window");

    moves = register_moves;
    gated_edges = 0;
    watching_idle = 1'b1;
    random_hits = 1'b1;
    repeat (cycles) begin
      @(negedge clk);
      #0.2 thr_code = 5'($urandom);
      #0.1;
      if (dut.state !== held_state || dut.start_last !== held_start) register_moves++;
      if (dac_code !== (dut.state.decided.calibrated ? thr_code : 5'd0))
        fail($sformatf("dac_code %0d with thr_code %0d while idle", dac_code, thr_code));
    end
    watching_idle = 1'b0;
    random_hits = 1'b0;
    edges = gated_edges;
    idle_edges += edges;
    thr_code = saved_thr;
    idle_windows++;
    idle_cycles += cycles;

    if (register_moves != moves) fail($sformatf("registers moved in %0d of %0d idle cycles", register_moves - moves, cycles));
    if (edges != 0) fail($sformatf("the gated clock toggled %0d times in %0d idle cycles", edges, cycles));
    if (trim_p !== held_p || trim_n !== held_n) fail("the code moved while idle");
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
    if (dac_code !== 0) fail("dac_code left 0 before any calibration");

    // Watch the idle logic before the first calibration
    idle_check(4 * IdleCycles);

    // Run every case at each corner's bank law
    for (int law = 0; law < LawCount; law++) begin
      load_law(law);
      $display("%s law from %s: first unit %.3f mV, Cu/C0 %.4f, range %.2f mV, noise %.3f mV rms, hit %.2f mV",
               law_corner, law_source, shift_mv[1], unit_ratio, shift_mv[63], noise_mv, hit_mv);
      for (int number = 0; number < CaseCount; number++) begin
        load_case(law, number);
        calibrate();
        if (number % 4 == 0) idle_check(IdleCycles);
      end
    end

    // Hold start high through a calibration
    load_law(0);
    load_case(0, 5);
    case_name = {case_name, ", start held high"};
    calibrate(1'b1);
    idle_check(IdleCycles);
    start = 1'b0;
    @(negedge clk);

    // Follow thr_code once calibrated
    thr_code = 5'd9;
    @(negedge clk);
    #0.1;
    if (dac_code !== 5'd9) fail("dac_code did not follow thr_code after calibration");
    thr_code = 5'd4;

    // Launch again once the held start has fallen while idle
    load_case(0, 3);
    case_name = {case_name, ", after a held start"};
    calibrate();

    // Drop a start that rises while busy
    // The first pulse falls in the first search and the second is taken at the
    // edge where busy falls, if the searches agree at once. Neither may launch a search.
    foreach (busy_restarts[i]) begin
      load_case(0, 2);
      case_name = {case_name, $sformatf(", start again at cycle %0d", busy_restarts[i])};
      calibrate(1'b0, busy_restarts[i]);
      repeat (2) @(negedge clk);
      idle_check(IdleCycles);
      if (busy === 1'b0) $display("a start at cycle %0d of the calibration was dropped", busy_restarts[i]);
    end

    // Clear everything on reset during calibration
    load_case(0, 8);
    begin_reference();
    @(posedge clk);
    #1 start = 1'b1;
    repeat (11) @(negedge clk);
    start = 1'b0;
    #2 rst_n = 1'b0;
    #0.1;
    if (trim_p !== 0 || trim_n !== 0 || dac_code !== 0 || busy !== 0) fail("reset during calibration left an output set");
    else $display("reset during calibration clears every output");
    repeat (2) @(negedge clk);
    #2 rst_n = 1'b1;
    @(negedge clk);
    #0.1;
    if (dac_code !== 0) fail("dac_code left 0 after reset without calibration");

    // Calibrate again after that reset
    load_case(0, 15);
    calibrate();

    $display("calibrations that took 2, 3 and 4 searches: %0d, %0d, %0d", search_counts[2], search_counts[3], search_counts[4]);
    $display("idle windows: %0d, %0d cycles, %0d with a register moved, %0d gated clock edges",
             idle_windows, idle_cycles, register_moves, idle_edges);
    $display("failures = %0d", failures);
    // End normally on failed checks, so that the count above is the figure that is judged
    if (failures > 0) $display("segcal_cal testbench failed %0d checks", failures);
    $finish;
  end

  // Bound the run
  initial begin
    #200000;
    fail("testbench timed out");
    $display("failures = %0d", failures);
    $fatal(1, "segcal_cal testbench timed out");
  end

endmodule
