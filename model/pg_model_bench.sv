`timescale 1ps/1fs

module pg_model_bench;
  import pg_model_pkg::*;

  logic [1:0] band;
  logic [5:0] dac;
  logic [5:0] trim;
  logic [4:0] d_trim;
  logic [2:0] ctle_code;
  logic idle;
  real dtemp;
  logic fll_clk, wclk;
  logic [63:0] word;

  pg_lane_model lane (
    .band(band), .dac(dac), .trim(trim), .d_trim(d_trim), .ctle_code(ctle_code), .dcc_trim(3'd4), .idle(idle),
    .dtemp(dtemp), .fll_clk(fll_clk), .wclk(wclk), .word(word)
  );

  int word_fd;

  always @(posedge wclk) begin
    if (lane.trace_fd != 0) $fwrite(lane.trace_fd, "w %.4f %016h\n", $realtime, word);
    if (word_fd != 0) $fwrite(word_fd, "w %.4f %016h\n", $realtime, word);
  end

  initial begin
    int code, burst_start, burst_bits, stop_ui, bursts, gap_ui;
    real kelvin;
    string word_path;
    band = 1;
    dac = 32;
    trim = 32;
    d_trim = 0;
    ctle_code = 3;
    dtemp = 0;
    idle = 1;
    if ($value$plusargs("band=%d", code)) band = code;
    if ($value$plusargs("dac=%d", code)) dac = code;
    if ($value$plusargs("trim=%d", code)) trim = code;
    if ($value$plusargs("dtrim=%d", code)) begin
      assert (code >= -16 && code <= 15) else $fatal(1, "d trim %0d is not a 5-bit signed code", code);
      d_trim = 5'(code);
    end
    if ($value$plusargs("ctle=%d", code)) ctle_code = code;
    if ($value$plusargs("dtemp=%f", kelvin)) dtemp = kelvin;
    if (!$value$plusargs("burst_start=%d", burst_start)) burst_start = 32;
    if (!$value$plusargs("burst_bits=%d", burst_bits)) burst_bits = 131;
    if (!$value$plusargs("bursts=%d", bursts)) bursts = 1;
    if (!$value$plusargs("gap_ui=%d", gap_ui)) gap_ui = 0;
    if (!$value$plusargs("stop_ui=%d", stop_ui))
      stop_ui = burst_start + bursts * burst_bits + (bursts - 1) * gap_ui + 40;
    assert (burst_start >= 1 && burst_bits >= 0 && bursts >= 1 && gap_ui >= 0
            && stop_ui >= burst_start + bursts * burst_bits + (bursts - 1) * gap_ui)
    else $fatal(1, "burst options out of order");
    word_fd = 0;
    if ($value$plusargs("words=%s", word_path)) word_fd = $fopen(word_path, "w");

    #1;
    if ($test$plusargs("frequencies")) begin
      $display("main_hz = %.6f", lane.gvco.main_hz(band, dac, trim, dtemp));
      $display("replica_hz = %.6f", lane.gvco.replica_hz(band, dac, dtemp));
      $finish;
    end
    if ($test$plusargs("tuning")) begin
      for (int index = 0; index < 4; index++)
        for (int point = 0; point < 64; point++)
          $display("tuning %0d %0d %.6f", index, point, lane.gvco.replica_hz(index, point, 0));
      $finish;
    end

    // the model takes idle 2 UI ahead of each bit, so it moves 2.5 UI ahead of the burst
    #((burst_start - 2.5) * UI_PS);
    idle = 0;
    #(burst_bits * UI_PS);
    idle = 1;
    repeat (bursts - 1) begin
      #(gap_ui * UI_PS);
      idle = 0;
      #(burst_bits * UI_PS);
      idle = 1;
    end
    #((stop_ui - burst_start - bursts * burst_bits - (bursts - 1) * gap_ui) * UI_PS + UI_PS / 2);
    $finish;
  end

endmodule
