module pg_fll #(
  parameter int WINDOW = 4096,
  parameter int SETTLE = 512,
  parameter int CHUNK = 8,
  parameter int REPLICA_TARGET = 4096,
  parameter int MAIN_TARGET = 8192
) (
  input  logic        refclk,
  input  logic        rst_n,
  input  logic        fll_clk,
  input  logic        fll_rst_n,
  input  logic        wclk,
  input  logic        wclk_rst_n,
  input  logic        idle,
  input  logic        acquire,
  input  logic        trim_start,
  input  logic        track,
  input  logic        stop,
  output logic [1:0]  band,
  output logic [5:0]  dac,
  output logic [5:0]  trim,
  output logic        acquired,
  output logic        fll_fail,
  output logic        trimmed,
  output logic        trim_sat
);

  localparam int CHUNKS = WINDOW / CHUNK;

  function automatic logic [15:0] gray(input logic [15:0] value);
    gray = value ^ (value >> 1);
  endfunction

  function automatic logic [15:0] binary(input logic [15:0] value);
    binary[15] = value[15];
    for (int i = 14; i >= 0; i--)
      binary[i] = binary[i + 1] ^ value[i];
  endfunction

  function automatic logic [15:0] distance(input logic [15:0] a, input logic [15:0] b);
    distance = a > b ? a - b : b - a;
  endfunction

  // ring counters, read in refclk as gray codes
  logic [15:0] replica_binary, replica_gray;
  logic [15:0] main_binary, main_gray;

  always_ff @(posedge fll_clk or negedge fll_rst_n)
    if (!fll_rst_n) begin
      replica_binary <= '0;
      replica_gray <= '0;
    end else begin
      replica_binary <= replica_binary + 16'd1;
      replica_gray <= gray(replica_binary + 16'd1);
    end

  always_ff @(posedge wclk or negedge wclk_rst_n)
    if (!wclk_rst_n) begin
      main_binary <= '0;
      main_gray <= '0;
    end else begin
      main_binary <= main_binary + 16'd1;
      main_gray <= gray(main_binary + 16'd1);
    end

  logic [15:0] replica_sync [2];
  logic [15:0] main_sync [2];
  logic [15:0] replica_now, main_now, main_last;
  logic [3:0]  main_delta;

  always_ff @(posedge refclk or negedge rst_n)
    if (!rst_n) begin
      replica_sync[0] <= '0;
      replica_sync[1] <= '0;
      main_sync[0] <= '0;
      main_sync[1] <= '0;
      main_last <= '0;
    end else begin
      replica_sync[0] <= replica_gray;
      replica_sync[1] <= replica_sync[0];
      main_sync[0] <= main_gray;
      main_sync[1] <= main_sync[0];
      main_last <= main_now;
    end

  assign replica_now = binary(replica_sync[1]);
  assign main_now = binary(main_sync[1]);
  assign main_delta = 4'(main_now - main_last);

  // replica window: settle, wait for the first count, then count for WINDOW refclk cycles
  typedef enum logic [1:0] {R_IDLE, R_SETTLE, R_ALIVE, R_COUNT} replica_state_t;

  replica_state_t replica_state;
  logic        replica_go, replica_done;
  logic [15:0] replica_timer, replica_start, replica_result;

  // a dead fll_clk stops the window in R_ALIVE, so the sequencer's time-out catches it
  // rather than a zero count that would read as no band fitting.
  always_ff @(posedge refclk or negedge rst_n)
    if (!rst_n) begin
      replica_state <= R_IDLE;
      replica_timer <= '0;
      replica_start <= '0;
      replica_result <= '0;
      replica_done <= 1'b0;
    end else begin
      replica_done <= 1'b0;
      if (replica_go) begin
        replica_state <= R_SETTLE;
        replica_timer <= '0;
      end else
        case (replica_state)
          R_IDLE: ;
          R_SETTLE:
            if (replica_timer == 16'(SETTLE - 1)) begin
              replica_state <= R_ALIVE;
              replica_start <= replica_now;
            end else
              replica_timer <= replica_timer + 16'd1;
          R_ALIVE:
            if (replica_now != replica_start) begin
              replica_state <= R_COUNT;
              replica_start <= replica_now;
              replica_timer <= '0;
            end
          R_COUNT:
            if (replica_timer == 16'(WINDOW - 1)) begin
              replica_state <= R_IDLE;
              replica_result <= replica_now - replica_start;
              replica_done <= 1'b1;
            end else
              replica_timer <= replica_timer + 16'd1;
        endcase
    end

  // main window: wclk over idle chunks, dropping the chunks next to every burst edge. chunks are 64 ns
  // so that gaps of a few hundred ns still add up to a full window
  typedef enum logic [1:0] {M_IDLE, M_SETTLE, M_COUNT} main_state_t;

  main_state_t main_state;
  logic        main_go, main_done;
  logic [15:0] main_timer, main_result, main_sum;
  logic [7:0]  chunk_sum, held_sum, chunk_total;
  logic        chunk_idle, held_idle, held_valid, before_idle, chunk_all_idle;
  logic [9:0]  chunks;

  assign chunk_total = chunk_sum + 8'(main_delta);
  assign chunk_all_idle = chunk_idle && idle;

  always_ff @(posedge refclk or negedge rst_n)
    if (!rst_n) begin
      main_state <= M_IDLE;
      main_timer <= '0;
      main_result <= '0;
      main_sum <= '0;
      main_done <= 1'b0;
      chunk_sum <= '0;
      chunk_idle <= 1'b0;
      held_sum <= '0;
      held_idle <= 1'b0;
      held_valid <= 1'b0;
      before_idle <= 1'b0;
      chunks <= '0;
    end else begin
      main_done <= 1'b0;
      if (main_go) begin
        main_state <= M_SETTLE;
        main_timer <= '0;
      end else
        case (main_state)
          M_IDLE: ;
          M_SETTLE:
            if (main_timer == 16'(SETTLE - 1)) begin
              main_state <= M_COUNT;
              main_timer <= '0;
              main_sum <= '0;
              chunks <= '0;
              chunk_sum <= '0;
              chunk_idle <= 1'b1;
              held_valid <= 1'b0;
              held_idle <= 1'b0;
              before_idle <= 1'b0;
            end else
              main_timer <= main_timer + 16'd1;
          M_COUNT:
            if (main_timer == 16'(CHUNK - 1)) begin
              main_timer <= '0;
              chunk_sum <= '0;
              chunk_idle <= 1'b1;
              held_sum <= chunk_total;
              held_idle <= chunk_all_idle;
              held_valid <= 1'b1;
              before_idle <= held_idle;
              if (held_valid && before_idle && held_idle && chunk_all_idle) begin
                main_sum <= main_sum + 16'(held_sum);
                chunks <= chunks + 10'd1;
                if (chunks == 10'(CHUNKS - 1)) begin
                  main_state <= M_IDLE;
                  main_result <= main_sum + 16'(held_sum);
                  main_done <= 1'b1;
                end
              end
            end else begin
              main_timer <= main_timer + 16'd1;
              chunk_sum <= chunk_total;
              chunk_idle <= chunk_all_idle;
            end
          default: main_state <= M_IDLE;
        endcase
    end

  // search and tracking
  typedef enum logic [3:0] {
    F_IDLE, F_BAND, F_PICK, F_LOW, F_HIGH, F_SAR, F_NEIGHBOUR, F_CHOOSE, F_ACQUIRED,
    F_TRIM_LOW, F_TRIM_HIGH, F_TRIM_SAR, F_TRIM_NEIGHBOUR, F_TRIM_CHOOSE, F_TARGET, F_TRACK
  } state_t;

  state_t      state;
  logic [1:0]  band_index;
  logic [15:0] band_counts [4];
  logic [3:0]  tried;
  logic [15:0] low_count;
  logic        dac_falling, trim_rising;
  logic [5:0]  search_code;
  logic [2:0]  bit_index;
  logic [1:0]  neighbour;
  logic [15:0] neighbour_counts [3];
  logic [2:0]  neighbour_valid;
  logic [15:0] trim_step, target, threshold;

  // closest untried band at dac 32
  logic [1:0]  best_band;
  logic        band_left;

  always_comb begin
    best_band = 2'd0;
    band_left = 1'b0;
    for (int b = 0; b < 4; b++)
      if (!tried[b] && (!band_left || distance(band_counts[b], 16'(REPLICA_TARGET))
                                      < distance(band_counts[best_band], 16'(REPLICA_TARGET)))) begin
        best_band = 2'(b);
        band_left = 1'b1;
      end
  end

  // nearest of the code and its neighbours, the code itself on a tie
  logic [1:0]  nearest;
  logic [15:0] neighbour_target;
  logic [15:0] spread;

  assign neighbour_target = state == F_CHOOSE ? 16'(REPLICA_TARGET) : 16'(MAIN_TARGET);

  always_comb begin
    nearest = 2'd1;
    for (int n = 0; n < 3; n++)
      if (neighbour_valid[n] && distance(neighbour_counts[n], neighbour_target)
                                < distance(neighbour_counts[nearest], neighbour_target))
        nearest = 2'(n);
    if (neighbour_valid[0] && neighbour_valid[2])
      spread = distance(neighbour_counts[2], neighbour_counts[0]) >> 1;
    else if (neighbour_valid[0])
      spread = distance(neighbour_counts[1], neighbour_counts[0]);
    else
      spread = distance(neighbour_counts[2], neighbour_counts[1]);
  end

  // one tracking step either way, held at the ends of the range. a dac step moves both rings, so it takes
  // nothing back from the trim
  logic [5:0] dac_faster, dac_slower;
  logic [5:0] trim_faster, trim_slower;
  logic       can_go_faster, can_go_slower;

  always_comb begin
    dac_faster = dac_falling ? dac - 6'd1 : dac + 6'd1;
    dac_slower = dac_falling ? dac + 6'd1 : dac - 6'd1;
    can_go_faster = dac_falling ? dac != 6'd0 : dac != 6'd63;
    can_go_slower = dac_falling ? dac != 6'd63 : dac != 6'd0;
    trim_faster = trim_rising ? (trim != 6'd63 ? trim + 6'd1 : trim) : (trim != 6'd0 ? trim - 6'd1 : trim);
    trim_slower = trim_rising ? (trim != 6'd0 ? trim - 6'd1 : trim) : (trim != 6'd63 ? trim + 6'd1 : trim);
  end

  // binary search: keep a bit while the ring is not yet past the target
  logic [5:0] dac_kept;
  logic [5:0] trim_kept, trim_chosen;

  assign dac_kept = (dac_falling ? replica_result >= 16'(REPLICA_TARGET)
                                 : replica_result <= 16'(REPLICA_TARGET)) ? dac : search_code;
  assign trim_kept = (trim_rising ? main_result <= 16'(MAIN_TARGET)
                                  : main_result >= 16'(MAIN_TARGET)) ? trim : search_code;
  assign trim_chosen = search_code + 6'(nearest) - 6'd1;

  // the main ring is held at its ratio to the replica as the trim left it: its count is expected off
  // MAIN_TARGET by twice the replica's latest offset from its target
  logic               replica_high, replica_low, main_high, main_low;
  logic signed [17:0] main_expected, main_signed, trim_margin;

  assign main_expected = 18'(MAIN_TARGET) + 18'(signed'({1'b0, replica_result}) - signed'({1'b0, target})) * 2;
  assign main_signed = 18'(main_result);
  assign trim_margin = 18'(trim_step);
  assign replica_high = replica_result > target + threshold;
  assign replica_low = replica_result + threshold < target;
  assign main_high = main_signed > main_expected + trim_margin;
  assign main_low = main_signed + trim_margin < main_expected;

  always_ff @(posedge refclk or negedge rst_n)
    if (!rst_n) begin
      state <= F_IDLE;
      band <= 2'd0;
      dac <= 6'd32;
      trim <= 6'd32;
      acquired <= 1'b0;
      fll_fail <= 1'b0;
      trimmed <= 1'b0;
      trim_sat <= 1'b0;
      replica_go <= 1'b0;
      main_go <= 1'b0;
      band_index <= '0;
      for (int b = 0; b < 4; b++)
        band_counts[b] <= '0;
      tried <= '0;
      low_count <= '0;
      dac_falling <= 1'b0;
      trim_rising <= 1'b0;
      search_code <= '0;
      bit_index <= '0;
      neighbour <= '0;
      for (int n = 0; n < 3; n++)
        neighbour_counts[n] <= '0;
      neighbour_valid <= '0;
      trim_step <= '0;
      target <= '0;
      threshold <= '0;
    end else begin
      replica_go <= 1'b0;
      main_go <= 1'b0;

      if (stop) begin
        state <= F_IDLE;
      end else if (acquire) begin
        state <= F_BAND;
        band <= 2'd0;
        dac <= 6'd32;
        trim <= 6'd32;
        band_index <= 2'd0;
        acquired <= 1'b0;
        fll_fail <= 1'b0;
        trimmed <= 1'b0;
        trim_sat <= 1'b0;
        replica_go <= 1'b1;
      end else
        case (state)
          F_IDLE: ;

          // band search at dac 32
          F_BAND:
            if (replica_done) begin
              band_counts[band_index] <= replica_result;
              if (band_index == 2'd3) begin
                tried <= '0;
                state <= F_PICK;
              end else begin
                band_index <= band_index + 2'd1;
                band <= band_index + 2'd1;
                replica_go <= 1'b1;
              end
            end

          F_PICK:
            if (!band_left) begin
              fll_fail <= 1'b1;
              state <= F_IDLE;
            end else begin
              band <= best_band;
              dac <= 6'd0;
              replica_go <= 1'b1;
              state <= F_LOW;
            end

          // does the band bracket the target between dac 0 and 63
          F_LOW:
            if (replica_done) begin
              low_count <= replica_result;
              dac <= 6'd63;
              replica_go <= 1'b1;
              state <= F_HIGH;
            end

          F_HIGH:
            if (replica_done) begin
              if ((low_count <= 16'(REPLICA_TARGET) && replica_result >= 16'(REPLICA_TARGET)) ||
                  (low_count >= 16'(REPLICA_TARGET) && replica_result <= 16'(REPLICA_TARGET))) begin
                dac_falling <= low_count > replica_result;
                search_code <= 6'd0;
                bit_index <= 3'd5;
                dac <= 6'd32;
                replica_go <= 1'b1;
                state <= F_SAR;
              end else begin
                tried[band] <= 1'b1;
                state <= F_PICK;
              end
            end

          F_SAR:
            if (replica_done) begin
              search_code <= dac_kept;
              if (bit_index == 3'd0) begin
                neighbour_valid <= {dac_kept != 6'd63, 1'b1, dac_kept != 6'd0};
                neighbour <= dac_kept != 6'd0 ? 2'd0 : 2'd1;
                dac <= dac_kept != 6'd0 ? dac_kept - 6'd1 : dac_kept;
                replica_go <= 1'b1;
                state <= F_NEIGHBOUR;
              end else begin
                bit_index <= bit_index - 3'd1;
                dac <= dac_kept | (6'd1 << (bit_index - 3'd1));
                replica_go <= 1'b1;
              end
            end

          F_NEIGHBOUR:
            if (replica_done) begin
              neighbour_counts[neighbour] <= replica_result;
              if (neighbour == 2'd0 || (neighbour == 2'd1 && neighbour_valid[2])) begin
                neighbour <= neighbour + 2'd1;
                dac <= search_code + 6'(neighbour);
                replica_go <= 1'b1;
              end else
                state <= F_CHOOSE;
            end

          F_CHOOSE: begin
            dac <= search_code + 6'(nearest) - 6'd1;
            threshold <= (spread >> 1) + 16'd2;
            acquired <= 1'b1;
            state <= F_ACQUIRED;
          end

          // main trim with the input idle and the dac held
          F_ACQUIRED:
            if (trim_start) begin
              trim <= 6'd0;
              main_go <= 1'b1;
              state <= F_TRIM_LOW;
            end

          F_TRIM_LOW:
            if (main_done) begin
              low_count <= main_result;
              trim <= 6'd63;
              main_go <= 1'b1;
              state <= F_TRIM_HIGH;
            end

          F_TRIM_HIGH:
            if (main_done) begin
              trim_rising <= main_result > low_count;
              search_code <= 6'd0;
              bit_index <= 3'd5;
              trim <= 6'd32;
              main_go <= 1'b1;
              state <= F_TRIM_SAR;
            end

          F_TRIM_SAR:
            if (main_done) begin
              search_code <= trim_kept;
              if (bit_index == 3'd0) begin
                neighbour_valid <= {trim_kept != 6'd63, 1'b1, trim_kept != 6'd0};
                neighbour <= trim_kept != 6'd0 ? 2'd0 : 2'd1;
                trim <= trim_kept != 6'd0 ? trim_kept - 6'd1 : trim_kept;
                main_go <= 1'b1;
                state <= F_TRIM_NEIGHBOUR;
              end else begin
                bit_index <= bit_index - 3'd1;
                trim <= trim_kept | (6'd1 << (bit_index - 3'd1));
                main_go <= 1'b1;
              end
            end

          F_TRIM_NEIGHBOUR:
            if (main_done) begin
              neighbour_counts[neighbour] <= main_result;
              if (neighbour == 2'd0 || (neighbour == 2'd1 && neighbour_valid[2])) begin
                neighbour <= neighbour + 2'd1;
                trim <= search_code + 6'(neighbour);
                main_go <= 1'b1;
              end else
                state <= F_TRIM_CHOOSE;
            end

          F_TRIM_CHOOSE: begin
            trim <= trim_chosen;
            trim_step <= spread;
            trim_sat <= trim_chosen == 6'd0 || trim_chosen == 6'd63;
            replica_go <= 1'b1;
            state <= F_TARGET;
          end

          // tracking target
          F_TARGET:
            if (replica_done) begin
              target <= replica_result;
              trimmed <= 1'b1;
              state <= F_TRACK;
            end

          F_TRACK:
            if (track) begin
              // both windows restart after a dac move, which moves both rings
              if (replica_done && ((replica_low && can_go_faster) || (replica_high && can_go_slower))) begin
                dac <= replica_low ? dac_faster : dac_slower;
                replica_go <= 1'b1;
                main_go <= 1'b1;
              end else begin
                if (replica_state == R_IDLE && !replica_go)
                  replica_go <= 1'b1;
                if (main_done && main_high)
                  trim <= trim_slower;
                else if (main_done && main_low)
                  trim <= trim_faster;
                if (main_state == M_IDLE && !main_go)
                  main_go <= 1'b1;
              end
            end

          default: state <= F_IDLE;
        endcase
    end

endmodule
