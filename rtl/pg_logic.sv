module pg_logic (
  input  logic         refclk,
  input  logic         rst_n,
  input  logic         fll_clk,
  input  logic         wclk,
  input  logic [63:0]  word,
  input  logic         idle,
  input  logic [3:0]   addr,
  input  logic [7:0]   wdata,
  input  logic         wr,
  output logic [7:0]   rdata,
  output logic [1:0]   band,
  output logic [5:0]   dac,
  output logic [5:0]   trim,
  output logic [2:0]   ctle_code,
  output logic [3:0]   dcc_trim,
  output logic [4:0]   d_trim,
  output logic [7:0]   status,
  output logic         hclk,
  output logic [127:0] data
);

  // reset synchronisers, asserted at once and released on each domain's own clock
  logic [1:0] refclk_reset, wclk_reset, fll_reset;
  logic       refclk_rst_n, wclk_rst_n, fll_rst_n;

  always_ff @(posedge refclk or negedge rst_n)
    if (!rst_n)
      refclk_reset <= '0;
    else
      refclk_reset <= {refclk_reset[0], 1'b1};

  always_ff @(posedge wclk or negedge rst_n)
    if (!rst_n)
      wclk_reset <= '0;
    else
      wclk_reset <= {wclk_reset[0], 1'b1};

  always_ff @(posedge fll_clk or negedge rst_n)
    if (!rst_n)
      fll_reset <= '0;
    else
      fll_reset <= {fll_reset[0], 1'b1};

  assign refclk_rst_n = refclk_reset[1];
  assign wclk_rst_n = wclk_reset[1];
  assign fll_rst_n = fll_reset[1];

  // idle flag from the link
  logic [1:0] idle_sync;

  always_ff @(posedge refclk or negedge refclk_rst_n)
    if (!refclk_rst_n)
      idle_sync <= 2'b11;
    else
      idle_sync <= {idle_sync[0], idle};

  // datapath
  logic [63:0] word_q;
  logic        error_update;
  logic [15:0] error_delta;
  logic [7:0]  word_delta;

  pg_gearbox gearbox (
    .wclk   (wclk),
    .rst_n  (wclk_rst_n),
    .word   (word),
    .word_q (word_q),
    .hclk   (hclk),
    .data   (data)
  );

  pg_prbs_check prbs_check (
    .wclk       (wclk),
    .wclk_rst_n (wclk_rst_n),
    .word       (word_q),
    .refclk     (refclk),
    .rst_n      (refclk_rst_n),
    .update     (error_update),
    .errors     (error_delta),
    .words      (word_delta)
  );

  // bring-up
  logic       start, track, manual;
  logic [1:0] band_set, fll_band;
  logic [5:0] dac_set, fll_dac;
  logic [2:0] ctle_set, search_code;
  logic [5:0] trim_set, fll_trim;
  logic       acquired, fll_fail, trimmed, trim_sat;
  logic       fll_acquire, trim_start, ctle_start, stop;
  logic       ctle_done, ctle_fail;
  logic       busy, locked, seq_fll_fail, seq_trim_sat, seq_ctle_fail, timeout;
  logic [2:0] step;
  logic [7:0] clean_codes;

  pg_fll fll (
    .refclk        (refclk),
    .rst_n         (refclk_rst_n),
    .fll_clk       (fll_clk),
    .fll_rst_n     (fll_rst_n),
    .wclk          (wclk),
    .wclk_rst_n    (wclk_rst_n),
    .idle          (idle_sync[1]),
    .acquire       (fll_acquire),
    .trim_start    (trim_start),
    .track         (track),
    .stop          (stop),
    .band          (fll_band),
    .dac           (fll_dac),
    .trim          (fll_trim),
    .acquired      (acquired),
    .fll_fail      (fll_fail),
    .trimmed       (trimmed),
    .trim_sat      (trim_sat)
  );

  pg_ctle_search ctle_search (
    .refclk (refclk),
    .rst_n  (refclk_rst_n),
    .start  (ctle_start),
    .stop   (stop),
    .update (error_update),
    .errors (error_delta),
    .words  (word_delta),
    .code   (search_code),
    .done   (ctle_done),
    .fail   (ctle_fail),
    .clean  (clean_codes)
  );

  pg_sequencer sequencer (
    .refclk       (refclk),
    .rst_n        (refclk_rst_n),
    .start        (start),
    .acquired     (acquired),
    .fll_fail_in  (fll_fail),
    .trimmed      (trimmed),
    .trim_sat_in  (trim_sat),
    .ctle_done    (ctle_done),
    .ctle_fail_in (ctle_fail),
    .fll_acquire  (fll_acquire),
    .trim_start   (trim_start),
    .ctle_start   (ctle_start),
    .stop         (stop),
    .busy         (busy),
    .locked       (locked),
    .fll_fail     (seq_fll_fail),
    .trim_sat     (seq_trim_sat),
    .ctle_fail    (seq_ctle_fail),
    .timeout      (timeout),
    .step         (step)
  );

  // codes to the slice, from the registers in manual mode
  assign band = manual ? band_set : fll_band;
  assign dac = manual ? dac_set : fll_dac;
  assign trim = manual ? trim_set : fll_trim;
  assign ctle_code = manual ? ctle_set : search_code;
  assign status = {2'b00, timeout, seq_ctle_fail, seq_trim_sat, seq_fll_fail, locked, busy};

  pg_regs regs (
    .refclk       (refclk),
    .rst_n        (refclk_rst_n),
    .addr         (addr),
    .wdata        (wdata),
    .wr           (wr),
    .rdata        (rdata),
    .start        (start),
    .track        (track),
    .manual       (manual),
    .band_set     (band_set),
    .dac_set      (dac_set),
    .ctle_set     (ctle_set),
    .trim_set     (trim_set),
    .dcc_trim     (dcc_trim),
    .d_trim       (d_trim),
    .status       (status),
    .step         (step),
    .band         (band),
    .dac          (dac),
    .ctle_code    (ctle_code),
    .trim         (trim),
    .clean        (clean_codes),
    .count_enable (locked),
    .update       (error_update),
    .errors       (error_delta)
  );

endmodule
