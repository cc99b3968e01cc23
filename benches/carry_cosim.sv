// Bench carry searches for d_cosim
`timescale 1ns / 1ps

// Trips of two latch copies at the codes around each carry of a bank, one
// search after the other. Both copies see the same trim code, copy p on its
// p bank and copy n on its n bank, and are searched in step. Each search
// spans 2^BITS codes of the level about a centre that is predicted from the
// trips found before it, and is repeated further out when it clips. Each
// trial is held for DWELL periods, the first of a search one more, so that
// the source settles after the jump to the new centre.
module carry_sequence #(
    parameter int BITS  = 6,
    parameter int DWELL = 2,
    parameter int STEP  = 35,
    parameter int TRIES = 4
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              start,
    input  logic              hit_p,
    input  logic              hit_n,
    output logic        [5:0] trim,
    output logic signed [11:0] level_p,
    output logic signed [11:0] level_n,
    output logic              busy
);

  localparam int SEARCHES = 11;
  localparam int MIDDLE = 1 << (BITS - 1);
  localparam int TOP = (1 << BITS) - 1;
  localparam int CLIPPED = -2048;


  typedef enum logic [1:0] {IDLE, SEARCH, REPORT, DONE} state_t;

  state_t state;
  logic   start_last;
  int     index;
  int     tries;
  int     probe;
  int     wait_count;
  int     hold;
  int     code[2];
  int     centre[2];
  int     trip[2][SEARCHES];

  // Codes 0 and 1, then 2^k - 1 and 2^k for k = 1 to 5
  function automatic logic [5:0] code_of(int i);
    if (i < 2) return 6'(i);
    return i % 2 == 0 ? 6'(1 << (i / 2)) : 6'((1 << ((i + 1) / 2)) - 1);
  endfunction

  // Predict the trip of search i of one copy from those before it. A carry
  // code follows the one below it by one step. Code 2^k - 1 is the sum of
  // the two codes below, less the compression of the node, which grows with
  // the product of the two shifts (about 2 ya yb / (230 step)).
  function automatic int predict(int copy, int i);
    int step, ya, yb;
    step = trip[copy][1] - trip[copy][0];
    if (i == 0) return 0;
    if (i == 1) return trip[copy][0] + (copy == 0 ? STEP : -STEP);
    if (i % 2 == 0) return trip[copy][i-1] + step;
    ya = trip[copy][i-1] - trip[copy][0];
    yb = trip[copy][i-2] - trip[copy][0];
    if (step == 0) return trip[copy][i-1] + yb;
    return trip[copy][i-1] + yb - (ya * yb) / (115 * step);
  endfunction

  // Levels: the trial during a search, the trip in the report period
  always_comb begin
    if (state == SEARCH) begin
      level_p = 12'(centre[0] + code[0] - MIDDLE);
      level_n = 12'(centre[1] + code[1] - MIDDLE);
    end else begin
      level_p = 12'(index < SEARCHES ? trip[0][index] : trip[0][SEARCHES-1]);
      level_n = 12'(index < SEARCHES ? trip[1][index] : trip[1][SEARCHES-1]);
    end
  end

  // Move on the falling edge, so the hit lines hold the decision of the
  // rising edge before
  always_ff @(negedge clk or negedge rst_n) begin
    int next[2];
    logic hit[2];
    logic clip_low[2], clip_high[2];
    if (!rst_n) begin
      state      <= IDLE;
      start_last <= 1'b0;
      index      <= 0;
      tries      <= 0;
      probe      <= 0;
      wait_count <= 0;
      hold       <= DWELL;
      trim       <= '0;
      busy       <= 1'b0;
      for (int c = 0; c < 2; c++) begin
        code[c]   <= MIDDLE;
        centre[c] <= 0;
        for (int i = 0; i < SEARCHES; i++) trip[c][i] <= 0;
      end
    end else begin
      start_last <= start;
      hit[0] = hit_p;
      hit[1] = hit_n;

      case (state)
        IDLE: begin
          if (start && !start_last) begin
            index      <= 0;
            tries      <= 0;
            trim       <= code_of(0);
            centre[0]  <= 0;
            centre[1]  <= 0;
            code[0]    <= MIDDLE;
            code[1]    <= MIDDLE;
            probe      <= MIDDLE;
            wait_count <= 1;
            hold       <= DWELL + 1;
            busy       <= 1'b1;
            state      <= SEARCH;
          end
        end

        SEARCH: begin
          if (wait_count < hold) begin
            wait_count <= wait_count + 1;
          end else begin
            // Clear the bit under test above the trip, then try the next one
            for (int c = 0; c < 2; c++) begin
              next[c] = (hit[c] ? code[c] & ~probe : code[c]) | (probe >> 1);
              clip_low[c] = (next[c] == 0);
              clip_high[c] = (next[c] == TOP);
            end
            wait_count <= 1;
            hold       <= DWELL;
            probe      <= probe >> 1;
            code[0]    <= next[0];
            code[1]    <= next[1];
            if (probe == 1) begin
              if ((clip_low[0] || clip_high[0] || clip_low[1] || clip_high[1]) && tries < TRIES - 1) begin
                // Search again one span further out on the side that clipped
                for (int c = 0; c < 2; c++) begin
                  if (clip_high[c]) centre[c] <= centre[c] + TOP - 1;
                  if (clip_low[c]) centre[c] <= centre[c] - TOP + 1;
                  code[c] <= MIDDLE;
                end
                tries <= tries + 1;
                probe <= MIDDLE;
                hold  <= DWELL + 1;
              end else begin
                for (int c = 0; c < 2; c++) begin
                  if (clip_low[c] || clip_high[c]) trip[c][index] <= CLIPPED;
                  else trip[c][index] <= centre[c] + next[c] + 1 - MIDDLE;
                end
                busy  <= 1'b0;
                state <= REPORT;
              end
            end
          end
        end

        REPORT: begin
          if (index + 1 == SEARCHES) begin
            state <= DONE;
          end else begin
            index      <= index + 1;
            tries      <= 0;
            trim       <= code_of(index + 1);
            centre[0]  <= predict(0, index + 1);
            centre[1]  <= predict(1, index + 1);
            code[0]    <= MIDDLE;
            code[1]    <= MIDDLE;
            probe      <= MIDDLE;
            wait_count <= 1;
            hold       <= DWELL + 1;
            busy       <= 1'b1;
            state      <= SEARCH;
          end
        end

        default: ;
      endcase
    end
  end

endmodule

// Inputs: clk, rst_n, start, hit of copy p, hit of copy n.
// Outputs: the trim code LSB first, then the levels of copies p and n LSB
// first (two's complement), then busy: 31 lines.
module carry_cosim (
    input  logic [0:4]  inputs,
    output logic [0:30] outputs
);

  logic        [5:0] trim;
  logic signed [11:0] level_p;
  logic signed [11:0] level_n;
  logic              busy;

  carry_sequence #(.BITS(6), .DWELL(2)) sequence_ (
      .clk    (inputs[0]),
      .rst_n  (inputs[1]),
      .start  (inputs[2]),
      .hit_p  (inputs[3]),
      .hit_n  (inputs[4]),
      .trim   (trim),
      .level_p(level_p),
      .level_n(level_n),
      .busy   (busy)
  );

  always_comb begin
    for (int i = 0; i < 6; i++) outputs[i] = trim[i];
    for (int i = 0; i < 12; i++) outputs[6+i] = level_p[i];
    for (int i = 0; i < 12; i++) outputs[18+i] = level_n[i];
    outputs[30] = busy;
  end

endmodule
