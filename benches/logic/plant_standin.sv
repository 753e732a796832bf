`timescale 1ps/1fs

// stand-in for the lane model, used by the logic bench where model/pg_lane_model.sv is absent. Same ports
// and the same +params= plusarg, with its own small parameter file (tests/cases/logic_standin.params).
module pg_lane_model (
  input  logic [1:0]  band,
  input  logic [5:0]  dac,
  input  logic [5:0]  trim,
  input  logic [4:0]  d_trim,
  input  logic [2:0]  ctle_code,
  input  logic [2:0]  dcc_trim,
  input  logic        idle,
  input  real         dtemp,
  output logic        fll_clk,
  output logic        wclk,
  output logic [63:0] word
);

  localparam real DATA_WORD_PS = 4000.0;

  real freq_ghz [4][5];
  real trim_gain, tempco, offset, offset_tempco, error_limit;
  int  window_low, window_high;
  string channel;

  // parameter file: a name, a count and that many numbers, repeated
  function automatic void read_params(string path);
    int fd, count, status, seen;
    string name;
    real values [8];

    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "plant: cannot open %s", path);
    seen = 0;
    while (!$feof(fd)) begin
      status = $fscanf(fd, "%s %d", name, count);
      if (status <= 0)
        break;
      if (status != 2 || count < 1 || count > 8)
        $fatal(1, "plant: bad entry in %s", path);
      for (int i = 0; i < count; i++)
        if ($fscanf(fd, "%f", values[i]) != 1)
          $fatal(1, "plant: %s is short of values", name);
      seen++;
      case (name)
        "freq_band0", "freq_band1", "freq_band2", "freq_band3": begin
          int b;
          if (count != 5)
            $fatal(1, "plant: %s needs 5 values", name);
          b = name.getc(9) - "0";
          for (int i = 0; i < 5; i++)
            freq_ghz[b][i] = values[i];
        end
        "trim_gain_pct": trim_gain = values[0] / 100.0;
        "tempco_pct_per_k": tempco = values[0] / 100.0;
        "offset_pct": offset = values[0] / 100.0;
        "offset_tempco_per_k": offset_tempco = values[0];
        "error_limit_pct": error_limit = values[0] / 100.0;
        "ctle_window_long", "ctle_window_short":
          if (name == {"ctle_window_", channel}) begin
            window_low = $rtoi(values[0]);
            window_high = $rtoi(values[1]);
          end
        default: $fatal(1, "plant: unknown parameter %s", name);
      endcase
    end
    $fclose(fd);
    if (seen != 11)
      $fatal(1, "plant: %0d of 11 parameters in %s", seen, path);
  endfunction

  initial begin
    string path;
    if (!$value$plusargs("params=%s", path))
      $fatal(1, "plant: no +params=");
    if (!$value$plusargs("channel=%s", channel))
      channel = "long";
    if (channel != "long" && channel != "short")
      $fatal(1, "plant: channel %s", channel);
    read_params(path);
  end

  // replica at f(band, dac), linear between the table points, and the main ring on its own trim
  function automatic real replica_hz();
    real position, fraction;
    int segment;
    position = real'(dac) / 16.0;
    segment = dac >= 48 ? 3 : int'(dac) / 16;
    fraction = position - segment;
    if (segment == 3)
      fraction = (real'(dac) - 48.0) / 15.0;
    return 1e9 * (freq_ghz[band][segment] * (1.0 - fraction) + freq_ghz[band][segment + 1] * fraction)
           * (1.0 + tempco * dtemp);
  endfunction

  function automatic real main_hz();
    return replica_hz() * (1.0 + offset * (1.0 + offset_tempco * dtemp))
           * (1.0 + trim_gain * (real'(trim) - 32.0));
  endfunction

  // rings; a data burst holds the main ring at the data rate
  real replica_edge, main_edge;

  initial begin
    fll_clk = 1'b0;
    replica_edge = 0.0;
    #1;
    forever begin
      replica_edge += 1e12 * 32.0 / replica_hz();
      #(replica_edge - $realtime);
      fll_clk = ~fll_clk;
    end
  end

  initial begin
    wclk = 1'b0;
    main_edge = 0.0;
    #1;
    forever begin
      main_edge += idle ? 1e12 * 16.0 / main_hz() : DATA_WORD_PS / 2.0;
      #(main_edge - $realtime);
      wclk = ~wclk;
    end
  end

  // PRBS7 word with errors for codes outside the window or a ring too far off. Each group of eight bits is
  // rotated from the model's order (word[0] the earliest), which the checker must not depend on.
  localparam int ORDER [8] = '{3, 4, 5, 6, 7, 0, 1, 2};

  logic [6:0]  prbs;
  logic [31:0] noise;

  initial begin
    prbs = 7'h7f;
    noise = 32'h2545f491;
    word = '0;
  end

  always @(negedge wclk) begin
    logic [63:0] serial, next;
    logic        bad;
    for (int i = 0; i < 64; i++) begin
      serial[i] = prbs[6] ^ prbs[5];
      prbs = {prbs[5:0], serial[i]};
    end
    noise ^= noise << 13;
    noise ^= noise >> 17;
    noise ^= noise << 5;
    bad = int'(ctle_code) < window_low || int'(ctle_code) > window_high
          || (main_hz() / 8e9 - 1.0) > error_limit || (1.0 - main_hz() / 8e9) > error_limit;
    if (bad && noise[2:0] == 3'd0)
      serial[noise[13:8]] = ~serial[noise[13:8]];
    for (int i = 0; i < 64; i++)
      next[8 * (i / 8) + ORDER[i % 8]] = serial[i];
    word <= idle ? '0 : next;
  end

endmodule
