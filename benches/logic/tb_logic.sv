`timescale 1ps/1fs

module tb_logic;

  localparam real US = 1.0e6;
  localparam int REPLICA_TARGET = 4096;
  localparam int MAIN_TARGET = 8192;
  localparam int BRING_UP_CYCLES = 500000;
  localparam real MAIN_LIMIT_PCT = 0.4;

  localparam logic [3:0] CONTROL = 4'd0;
  localparam logic [3:0] STATUS = 4'd1;
  localparam logic [3:0] STEP = 4'd2;
  localparam logic [3:0] MAIN_TRIM = 4'd8;
  localparam logic [3:0] ERRORS_LOW = 4'd9;
  localparam logic [3:0] ERRORS_HIGH = 4'd10;
  localparam logic [3:0] CLEAN = 4'd11;

  localparam logic [2:0] STEP_FLL = 3'd1;
  localparam logic [2:0] STEP_CTLE = 3'd3;
  localparam logic [2:0] STEP_LOCKED = 3'd4;

  logic         refclk = 1'b0;
  logic         rst_n = 1'b0;
  logic [3:0]   addr = '0;
  logic [7:0]   wdata = '0;
  logic         wr = 1'b0;
  logic [7:0]   rdata;
  logic         idle = 1'b1;
  real          dtemp = 0.0;
  logic         dead_fll = 1'b0;
  logic         flip_words = 1'b0;

  logic         plant_fll_clk, fll_clk, wclk;
  logic [63:0]  plant_word, word;
  logic [1:0]   band;
  logic [5:0]   dac;
  logic [5:0]   trim;
  logic [2:0]   ctle_code;
  logic [3:0]   dcc_trim;
  logic [4:0]   d_trim;
  logic [7:0]   status;
  logic         hclk;
  logic [127:0] data;

  // refclk, 125 MHz
  always #4000 refclk = ~refclk;

  pg_lane_model plant (
    .band         (band),
    .dac          (dac),
    .trim         (trim),
    .d_trim       (d_trim),
    .ctle_code    (ctle_code),
    .dcc_trim     (dcc_trim[2:0]),
    .idle         (idle),
    .dtemp        (dtemp),
    .fll_clk      (plant_fll_clk),
    .wclk         (wclk),
    .word         (plant_word)
  );

  // faults of the lane that the bench can set
  assign fll_clk = dead_fll ? 1'b0 : plant_fll_clk;
  assign word = flip_words ? plant_word ^ {63'd0, plant_word[1] & plant_word[9]} : plant_word;

  pg_logic dut (
    .refclk       (refclk),
    .rst_n        (rst_n),
    .fll_clk      (fll_clk),
    .wclk         (wclk),
    .word         (word),
    .idle         (idle),
    .addr         (addr),
    .wdata        (wdata),
    .wr           (wr),
    .rdata        (rdata),
    .band         (band),
    .dac          (dac),
    .trim         (trim),
    .ctle_code    (ctle_code),
    .dcc_trim     (dcc_trim),
    .d_trim       (d_trim),
    .status       (status),
    .hclk         (hclk),
    .data         (data)
  );

  wire busy = status[0];
  wire locked = status[1];
  wire fll_fail = status[2];
  wire trim_sat = status[3];
  wire ctle_fail = status[4];
  wire timeout = status[5];
  wire trimmed = dut.fll.trimmed;

  // register port
  task automatic write_register(input logic [3:0] where, input logic [7:0] value);
    @(negedge refclk);
    addr = where;
    wdata = value;
    wr = 1'b1;
    @(negedge refclk);
    wr = 1'b0;
  endtask

  task automatic read_register(input logic [3:0] where, output logic [7:0] value);
    @(negedge refclk);
    addr = where;
    #1;
    value = rdata;
  endtask

  // checks
  int checks = 0;
  int failures = 0;

  task automatic check(input string name, input bit ok, input string detail);
    checks++;
    if (!ok)
      failures++;
    $display("tb: check %s %s %s", name, ok ? "pass" : "FAIL", detail);
  endtask

  // link: idle through the fll and the trim, long bursts for the ctle search, then short bursts
  real    burst_us = 0.5;
  real    gap_us = 23.5;

  initial begin
    forever begin
      if (dut.sequencer.step == STEP_CTLE && dut.sequencer.busy) begin
        idle = 1'b0;
        #(30.0 * US);
        idle = 1'b1;
        #(2.0 * US);
      end else if (dut.sequencer.step == STEP_LOCKED) begin
        idle = 1'b0;
        #(burst_us * US);
        idle = 1'b1;
        #(gap_us * US);
      end else begin
        idle = 1'b1;
        #(1.0 * US);
      end
    end
  end

  // main ring over eight wclk periods inside idle gaps, from the trim on
  real    main_error_pct = 0.0;
  real    main_worst_pct = 0.0;
  int     main_samples = 0;
  real    idle_since = 0.0;
  real    edge_times [8];
  int     idle_edges = 0;

  always @(posedge idle)
    idle_since = $realtime;

  always @(posedge wclk)
    if (!idle) begin
      idle_edges = 0;
    end else begin
      if (idle_edges >= 8 && edge_times[idle_edges % 8] > idle_since + 0.2 * US) begin
        main_error_pct = 100.0 * (8.0 * 32.0 * 1e12 / ($realtime - edge_times[idle_edges % 8]) / 8e9 - 1.0);
        if (trimmed) begin
          main_samples++;
          if (main_error_pct > main_worst_pct)
            main_worst_pct = main_error_pct;
          if (-main_error_pct > main_worst_pct)
            main_worst_pct = -main_error_pct;
        end
      end
      edge_times[idle_edges % 8] = $realtime;
      idle_edges++;
    end

  // main windows that end while tracking
  int     main_windows = 0;

  always @(posedge refclk)
    if (trimmed && dut.fll.main_done)
      main_windows++;

  // dac moves while tracking, and moves that reverse the one before
  int     dac_moves = 0;
  int     reversals = 0;
  int     last_move = 0;
  logic [5:0] dac_before = '0;

  always @(posedge refclk) begin
    if (trimmed && dac != dac_before) begin
      int move;
      move = dac > dac_before ? 1 : -1;
      dac_moves++;
      if (last_move != 0 && move != last_move)
        reversals++;
      last_move = move;
    end
    dac_before = dac;
  end

  // words judged and errors while locked
  longint words_locked = 0;
  longint errors_locked = 0;

  always @(posedge refclk)
    if (dut.error_update && locked) begin
      words_locked += longint'(dut.word_delta);
      errors_locked += longint'(dut.error_delta);
    end

  // training trace
  int     trace = 0;
  int     ctle_errors = 0;
  logic [1:0] ctle_state_before = '0;

  logic [2:0] ctle_counted = '0;

  function automatic void trace_row(string kind, logic [2:0] code, int count_error, int errors);
    if (trace != 0)
      $fdisplay(trace, "%.3f,%s,%0d,%0d,%0d,%0d,%0d,%0d", $realtime / US, kind, band, dac, trim, code,
                count_error, errors);
  endfunction

  always @(posedge refclk) begin
    if (dut.fll.replica_done)
      trace_row("replica", ctle_code, int'(dut.fll.replica_result) - REPLICA_TARGET, 0);
    if (dut.fll.main_done)
      trace_row("main", ctle_code, int'(dut.fll.main_result) - MAIN_TARGET, 0);
    if (dut.ctle_search.state == 2'd2) begin
      ctle_counted = ctle_code;
      if (dut.error_update)
        ctle_errors += int'(dut.error_delta);
    end
    // one row a code
    if (ctle_state_before == 2'd2 && dut.ctle_search.state != 2'd2) begin
      trace_row("ctle", ctle_counted, 0, ctle_errors);
      ctle_errors = 0;
    end
    ctle_state_before = dut.ctle_search.state;
  end

  // temperature
  task automatic ramp(input real from, input real to, input real length_us);
    int steps;
    steps = $rtoi(length_us);
    for (int i = 1; i <= steps; i++) begin
      #(1.0 * US);
      dtemp = from + (to - from) * i / steps;
    end
  endtask

  // cases
  string  case_name;
  string  trace_path;
  real    ramp_us = 6000.0;
  real    hold_us = 400.0;
  int     min_moves = 0;

  task automatic bring_up(output bit ended);
    int cycles;
    write_register(CONTROL, 8'h03);
    cycles = 0;
    @(posedge refclk);
    @(posedge refclk);
    while (busy && cycles < BRING_UP_CYCLES) begin
      @(posedge refclk);
      cycles++;
    end
    ended = !busy;
    $display("tb: value bring_up_us %0.1f", cycles * 8.0e-3);
  endtask

  task automatic report_codes();
    logic [7:0] value;
    $display("tb: value band %0d", band);
    $display("tb: value dac %0d", dac);
    $display("tb: value trim %0d", trim);
    $display("tb: value ctle_code %0d", ctle_code);
    read_register(CLEAN, value);
    $display("tb: value clean_codes %0d", value);
  endtask

  task automatic check_locked_run(input string prefix);
    logic [7:0] low, high;
    int         residual, threshold;
    read_register(ERRORS_LOW, low);
    read_register(ERRORS_HIGH, high);
    residual = int'(dut.fll.replica_result) - int'(dut.fll.target);
    threshold = int'(dut.fll.threshold);
    check({prefix, "_locked"}, locked && !fll_fail && !ctle_fail && !timeout,
          $sformatf("status %02h", status));
    check({prefix, "_error_free"}, {high, low} == 16'd0 && errors_locked == 0,
          $sformatf("%0d errors in %0d words", errors_locked, words_locked));
    check({prefix, "_words"}, words_locked >= 1000, $sformatf("%0d words judged", words_locked));
    check({prefix, "_main_within"}, main_samples > 0 && main_worst_pct <= MAIN_LIMIT_PCT,
          $sformatf("worst %0.3f %% over %0d samples", main_worst_pct, main_samples));
    check({prefix, "_replica_tracked"}, residual <= threshold && -residual <= threshold,
          $sformatf("count %0d off target %0d, threshold %0d", residual, dut.fll.target, threshold));
    check({prefix, "_no_reversal"}, reversals == 0, $sformatf("%0d moves, %0d reversals", dac_moves, reversals));
    check({prefix, "_dac_moves"}, dac_moves >= min_moves, $sformatf("%0d moves, at least %0d", dac_moves, min_moves));
    check({prefix, "_main_windows"}, main_windows >= 2, $sformatf("%0d main windows ended", main_windows));
    check({prefix, "_trim_inside"}, trim != 6'd0 && trim != 6'd63, $sformatf("trim %0d", trim));
  endtask

  initial begin
    bit ended;
    logic [7:0] value;

    if (!$value$plusargs("case=%s", case_name))
      $fatal(1, "tb: no +case=");
    if ($value$plusargs("training_trace=%s", trace_path)) begin
      trace = $fopen(trace_path, "w");
      if (trace == 0)
        $fatal(1, "tb: cannot write %s", trace_path);
      $fdisplay(trace, "time_us,kind,band,dac,trim,ctle_code,count_error,errors");
    end
    void'($value$plusargs("ramp_us=%f", ramp_us));
    void'($value$plusargs("hold_us=%f", hold_us));
    void'($value$plusargs("min_moves=%d", min_moves));
    void'($value$plusargs("burst_us=%f", burst_us));
    void'($value$plusargs("gap_us=%f", gap_us));
    dead_fll = case_name == "dead_fll_clk";
    flip_words = $test$plusargs("flip_words");

    repeat (20) @(posedge refclk);
    rst_n = 1'b1;
    repeat (20) @(posedge refclk);

    case (case_name)
      "long", "short", "crosstalk": begin
        bring_up(ended);
        check("bring_up_ended", ended, "");
        report_codes();
        check("trim_in_range", !trim_sat, $sformatf("trim %0d", trim));
        #(hold_us * US);
        check_locked_run(case_name);
      end

      "no_band": begin
        bring_up(ended);
        check("bring_up_ended", ended, "");
        check("fll_fail_set", fll_fail && !locked && !timeout, $sformatf("status %02h", status));
        read_register(STEP, value);
        check("failed_in_fll", value[2:0] == STEP_FLL, $sformatf("step %0d", value));
        #(100.0 * US);
        check("fll_fail_held", fll_fail && !busy, $sformatf("status %02h", status));
      end

      "dead_fll_clk": begin
        bring_up(ended);
        check("bring_up_ended", ended, "");
        check("timeout_set", timeout && !fll_fail && !locked, $sformatf("status %02h", status));
        read_register(STEP, value);
        check("failed_in_fll", value[2:0] == STEP_FLL, $sformatf("step %0d", value));
        #(100.0 * US);
        check("timeout_held", timeout && !busy, $sformatf("status %02h", status));
      end

      "no_clean_code": begin
        bring_up(ended);
        check("bring_up_ended", ended, "");
        check("ctle_fail_set", ctle_fail && !locked && !timeout, $sformatf("status %02h", status));
        read_register(STEP, value);
        check("failed_in_ctle", value[2:0] == STEP_CTLE, $sformatf("step %0d", value));
        read_register(CLEAN, value);
        check("no_clean_code", value == 8'd0, $sformatf("clean %02h", value));
        #(100.0 * US);
        check("ctle_fail_held", ctle_fail && !busy, $sformatf("status %02h", status));
      end

      "trim_end": begin
        bring_up(ended);
        check("bring_up_ended", ended, "");
        report_codes();
        read_register(MAIN_TRIM, value);
        check("trim_sat_set", trim_sat && (value == 8'd0 || value == 8'd63),
              $sformatf("status %02h trim %0d", status, value));
        #(100.0 * US);
        check("trim_sat_held", trim_sat, $sformatf("status %02h", status));
      end

      "drift_5k": begin
        bring_up(ended);
        check("bring_up_ended", ended, "");
        report_codes();
        #(50.0 * US);
        ramp(0.0, 5.0, 1000.0);
        #(hold_us * US);
        report_codes();
        check_locked_run("drift_5k");
      end

      // 0.5 us gaps, so each main window adds up the idle time of about a hundred gaps
      "gaps_12k": begin
        bring_up(ended);
        check("bring_up_ended", ended, "");
        report_codes();
        #(50.0 * US);
        ramp(0.0, 12.0, ramp_us);
        #(hold_us * US);
        report_codes();
        check_locked_run("gaps_12k");
      end

      // the ramp starts at the end of the trim, so the ctle search runs on a moving ring
      "ramp_60k": begin
        fork
          bring_up(ended);
          begin
            wait (trimmed);
            ramp(0.0, 60.0, ramp_us);
          end
        join
        check("bring_up_ended", ended, "");
        report_codes();
        #(hold_us * US);
        report_codes();
        check_locked_run("ramp_60k");
      end

      default: $fatal(1, "tb: unknown case %s", case_name);
    endcase

    if (trace != 0)
      $fclose(trace);
    $display("tb: case %s checks %0d failures %0d", case_name, checks, failures);
    $finish;
  end

endmodule
