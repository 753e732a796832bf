module pg_ctle_search #(
  parameter int SETTLE = 512,
  parameter int STEP_SETTLE = 64,
  parameter int COARSE = 4,
  parameter int TOLERANCE = 1,
  parameter int WORDS = 1024
) (
  input  logic        refclk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        stop,
  input  logic        update,
  input  logic [15:0] errors,
  input  logic [7:0]  words,
  output logic [2:0]  code,
  output logic [5:0]  delay,
  output logic        done,
  output logic        fail,
  output logic [7:0]  clean,
  output logic [5:0]  margin
);

  typedef enum logic [1:0] {IDLE, SETTLING, COUNTING, FINISH} state_t;

  state_t         state;
  logic [15:0]    timer, settle_end;
  logic [15:0]    word_count;
  logic [7:0][5:0] margins;
  logic           have_margin;
  logic [5:0]     reached;
  logic           coarse;

  logic           passed, judged, code_done;
  logic [5:0]     first_stress, next_delay, code_margin;
  logic [7:0]     best_codes;
  logic [2:0]     centre;

  assign passed = errors == 0;
  assign judged = update && (errors != 0 || word_count + 16'(words) >= 16'(WORDS));

  // a clean code starts just below the best margin so far, because one that fails there cannot join the best
  // codes. The first clean code has no such margin, so it climbs in coarse steps and then in single steps
  // from its last clean delay. COARSE must stay below the width of the band of failing delays (8 steps on the
  // short channel in the model), because past that band every sample takes the next bit and the checker sees
  // no error.
  assign first_stress = !have_margin ? 6'(COARSE) : margin > 6'(TOLERANCE) ? margin - 6'(TOLERANCE) : 6'd1;
  assign next_delay = !coarse ? delay + 6'd1 : delay > 6'(63 - COARSE) ? 6'd63 : delay + 6'(COARSE);
  assign code_done = passed ? delay == 6'd63 : !coarse || delay == reached + 6'd1;
  assign code_margin = passed ? delay : reached;

  // best codes are clean and within the tolerance of the largest margin
  always_comb
    for (int c = 0; c < 8; c++)
      best_codes[c] = clean[c] && 7'(margins[c]) + 7'(TOLERANCE) >= 7'(margin);

  // centre of the longest run of best codes. An even run takes the higher of its middle codes, because the
  // margin falls faster toward less boost and a channel loses more as it warms.
  function automatic logic [2:0] run_centre(input logic [7:0] codes);
    logic [3:0] length, best_length;
    logic [2:0] run_start, best_start;
    length = '0;
    best_length = '0;
    run_start = '0;
    best_start = '0;
    for (int c = 0; c < 8; c++)
      if (codes[c]) begin
        if (length == 0)
          run_start = 3'(c);
        length = length + 4'd1;
        if (length > best_length) begin
          best_length = length;
          best_start = run_start;
        end
      end else
        length = '0;
    return best_start + 3'(best_length >> 1);
  endfunction

  assign centre = run_centre(best_codes);

  always_ff @(posedge refclk or negedge rst_n)
    if (!rst_n) begin
      state <= IDLE;
      code <= 3'd0;
      delay <= '0;
      done <= 1'b0;
      fail <= 1'b0;
      clean <= '0;
      margin <= '0;
      margins <= '0;
      timer <= '0;
      settle_end <= 16'(SETTLE - 1);
      word_count <= '0;
      have_margin <= 1'b0;
      reached <= '0;
      coarse <= 1'b0;
    end else if (stop) begin
      state <= IDLE;
      delay <= '0;
    end else if (start) begin
      state <= SETTLING;
      code <= 3'd0;
      delay <= '0;
      done <= 1'b0;
      fail <= 1'b0;
      clean <= '0;
      margin <= '0;
      margins <= '0;
      timer <= '0;
      settle_end <= 16'(SETTLE - 1);
      have_margin <= 1'b0;
    end else begin
      case (state)
        IDLE: ;

        // errors of the previous setting are still in flight, so they are dropped here
        SETTLING:
          if (timer == settle_end) begin
            state <= COUNTING;
            word_count <= '0;
          end else
            timer <= timer + 16'd1;

        // words count only inside bursts, so an idle input stalls the search. A setting is left at its
        // first error, or clean after WORDS words. A code's margin is its last clean delay.
        COUNTING:
          if (judged) begin
            timer <= '0;
            state <= SETTLING;
            if (delay == 0)
              clean[code] <= passed;
            if (passed)
              reached <= delay;

            if (passed && delay == 0) begin
              delay <= first_stress;
              coarse <= !have_margin;
              settle_end <= 16'(STEP_SETTLE - 1);
            end else if (delay != 0 && !code_done) begin
              delay <= passed ? next_delay : reached + 6'd1;
              coarse <= coarse && passed;
              settle_end <= 16'(STEP_SETTLE - 1);
            end else begin
              if (delay != 0) begin
                margins[code] <= code_margin;
                if (!have_margin || code_margin > margin)
                  margin <= code_margin;
                have_margin <= 1'b1;
              end
              delay <= '0;
              settle_end <= 16'(SETTLE - 1);
              if (code == 3'd7)
                state <= FINISH;
              else
                code <= code + 3'd1;
            end
          end else if (update)
            word_count <= word_count + 16'(words);

        // done waits one settling time so that errors still in flight from code 7 are not counted as the
        // lane's
        FINISH: begin
          if (timer == 16'd0) begin
            if (!have_margin) begin
              fail <= 1'b1;
              code <= 3'd0;
            end else
              code <= centre;
          end
          if (timer == 16'(SETTLE - 1)) begin
            done <= 1'b1;
            state <= IDLE;
          end else
            timer <= timer + 16'd1;
        end

        default: state <= IDLE;
      endcase
    end

endmodule
