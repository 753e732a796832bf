module pg_ctle_search #(
  parameter int SETTLE = 512,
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
  output logic        done,
  output logic        fail,
  output logic [7:0]  clean
);

  typedef enum logic [1:0] {IDLE, SETTLING, COUNTING, FINISH} state_t;

  state_t      state;
  logic [15:0] timer;
  logic [15:0] word_count;
  logic        passed, judged;
  logic [2:0]  centre;

  assign passed = errors == 0;
  assign judged = update && (errors != 0 || word_count + 16'(words) >= 16'(WORDS));

  // centre of the longest run of clean codes. An even run takes the lower of its middle codes, and of two runs
  // of the same length the lower one is kept, because extra boost only amplifies crosstalk.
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
    return best_start + 3'((best_length - 4'd1) >> 1);
  endfunction

  assign centre = run_centre(clean);

  always_ff @(posedge refclk or negedge rst_n)
    if (!rst_n) begin
      state <= IDLE;
      code <= 3'd0;
      done <= 1'b0;
      fail <= 1'b0;
      clean <= '0;
      timer <= '0;
      word_count <= '0;
    end else if (stop)
      state <= IDLE;
    else if (start) begin
      state <= SETTLING;
      code <= 3'd0;
      done <= 1'b0;
      fail <= 1'b0;
      clean <= '0;
      timer <= '0;
    end else begin
      case (state)
        IDLE: ;

        // errors of the previous code are still in flight, so they are dropped here
        SETTLING:
          if (timer == 16'(SETTLE - 1)) begin
            state <= COUNTING;
            word_count <= '0;
          end else
            timer <= timer + 16'd1;

        // words count only inside bursts, so an idle input stalls the search. A code is left at its first
        // error, or clean after WORDS words.
        COUNTING:
          if (judged) begin
            clean[code] <= passed;
            timer <= '0;
            if (code == 3'd7)
              state <= FINISH;
            else begin
              code <= code + 3'd1;
              state <= SETTLING;
            end
          end else if (update)
            word_count <= word_count + 16'(words);

        // done waits one settling time so that errors still in flight from code 7 are not counted as the
        // lane's
        FINISH: begin
          if (timer == 16'd0) begin
            fail <= clean == 8'd0;
            code <= clean == 8'd0 ? 3'd0 : centre;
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
