module pg_prbs_check (
  input  logic        wclk,
  input  logic        wclk_rst_n,
  input  logic [63:0] word,
  input  logic        refclk,
  input  logic        rst_n,
  output logic        update,
  output logic [15:0] errors,
  output logic [7:0]  words
);

  // every eighth bit of the word (bits s, s + 8, ... s + 56, the oldest first) is checked as a stream of
  // its own. A PRBS7 sequence taken every eighth bit is the same PRBS7 sequence, so the check holds for
  // any order of the bits within each group of eight, whatever the rotation of the demultiplexer.
  logic [63:0] newest, checked, previous, oldest;
  logic [63:0] flags;
  logic        flags_valid;
  logic [7:0][3:0] byte_count;
  logic        byte_valid;
  logic [6:0]  flag_count;
  logic        count_valid;

  logic [15:0] error_sum;
  logic [7:0]  word_sum;
  logic [15:0] error_hold;
  logic [7:0]  word_hold;
  logic        request;
  logic [1:0]  acknowledge_sync;

  logic [1:0]  request_sync;
  logic        request_seen;
  logic        acknowledge;

  function automatic logic [63:0] prbs7_flags(input logic [63:0] current, input logic [63:0] earlier);
    logic [14:0] stream;
    for (int s = 0; s < 8; s++) begin
      for (int i = 0; i < 7; i++)
        stream[i] = earlier[s + 8 * (i + 1)];
      for (int i = 0; i < 8; i++)
        stream[i + 7] = current[s + 8 * i];
      for (int i = 0; i < 8; i++)
        prbs7_flags[s + 8 * i] = stream[i + 7] ^ stream[i + 1] ^ stream[i];
    end
  endfunction

  function automatic logic [3:0] ones(input logic [7:0] value);
    ones = '0;
    for (int i = 0; i < 8; i++)
      ones = ones + 4'(value[i]);
  endfunction

  function automatic logic [6:0] total(input logic [7:0][3:0] counts);
    total = '0;
    for (int b = 0; b < 8; b++)
      total = total + 7'(counts[b]);
  endfunction

  // word pipeline
  always_ff @(posedge wclk or negedge wclk_rst_n)
    if (!wclk_rst_n) begin
      newest <= '0;
      checked <= '0;
      previous <= '0;
      oldest <= '0;
    end else begin
      newest <= word;
      checked <= newest;
      previous <= checked;
      oldest <= previous;
    end

  // a word is judged only inside a burst (the two words before it and the one after it carry ones),
  // because the idle zeros and the preamble break each stream's recurrence for seven of its bits.
  // the flags are counted a byte at a time and summed a cycle later, because a 64-bit count in one wclk
  // cycle misses setup at the slow corner.
  always_ff @(posedge wclk or negedge wclk_rst_n)
    if (!wclk_rst_n) begin
      flags <= '0;
      flags_valid <= 1'b0;
      byte_count <= '0;
      byte_valid <= 1'b0;
      flag_count <= '0;
      count_valid <= 1'b0;
    end else begin
      flags <= prbs7_flags(checked, previous);
      flags_valid <= |newest && |previous && |oldest;
      for (int b = 0; b < 8; b++)
        byte_count[b] <= flags_valid ? ones(flags[8 * b +: 8]) : 4'd0;
      byte_valid <= flags_valid;
      flag_count <= total(byte_count);
      count_valid <= byte_valid;
    end

  // sums since the last transfer
  always_ff @(posedge wclk or negedge wclk_rst_n)
    if (!wclk_rst_n) begin
      error_sum <= '0;
      word_sum <= '0;
      error_hold <= '0;
      word_hold <= '0;
      request <= 1'b0;
      acknowledge_sync <= '0;
    end else begin
      acknowledge_sync <= {acknowledge_sync[0], acknowledge};
      if (request == acknowledge_sync[1] && (error_sum != 0 || word_sum != 0)) begin
        error_hold <= error_sum;
        word_hold <= word_sum;
        error_sum <= {9'd0, flag_count};
        word_sum <= {7'd0, count_valid};
        request <= ~request;
      end else begin
        if (error_sum <= 16'hffff - 16'd64)
          error_sum <= error_sum + {9'd0, flag_count};
        if (word_sum != 8'hff)
          word_sum <= word_sum + {7'd0, count_valid};
      end
    end

  // refclk side: the holds are stable from the request toggle until the acknowledge returns
  always_ff @(posedge refclk or negedge rst_n)
    if (!rst_n) begin
      request_sync <= '0;
      request_seen <= 1'b0;
      acknowledge <= 1'b0;
      update <= 1'b0;
      errors <= '0;
      words <= '0;
    end else begin
      request_sync <= {request_sync[0], request};
      update <= 1'b0;
      if (request_sync[1] != request_seen) begin
        request_seen <= request_sync[1];
        acknowledge <= request_sync[1];
        update <= 1'b1;
        errors <= error_hold;
        words <= word_hold;
      end
    end

endmodule
