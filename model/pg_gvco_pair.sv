`timescale 1ps/1fs

// f_replica = F_band(dac) (1 + tc dtemp), F piecewise-cubic (monotone Hermite) through dac 0, 16, 32, 48, 63
// f_main = f_replica (1 + offset (1 + k dtemp)) (1 + step (trim - 32)), step signed as measured (the idac's
// trim slows the main ring at higher codes)
// the main ring's clock edges advance at 2 f_main. a data edge at t aims the nearest one at the target
// T = t + D(run) +- skew / 2 (+ after a rising data edge), and the edge comes at T + G(p - T), p being where it
// would have come free-running and G a straight line through its values at -0.5, -0.25, 0, 0.25 and 0.5 UI;
// at the ddff a rising clock edge comes duty / 2 late and a falling one duty / 2 early
module pg_gvco_pair (
  input logic [1:0] band,
  input logic [5:0] dac,
  input logic [5:0] trim,
  input real dtemp,
  output logic fll_clk
);
  import pg_model_pkg::*;

  localparam int BANDS = 4;
  localparam int POINTS = 5;
  localparam int RUNS = 8;
  localparam int TRIM_MIDDLE = 32;
  localparam int PHASE_KNOTS = 5;

  real dac_codes[POINTS];
  real band_ghz[BANDS * POINTS];
  int band_points[BANDS];
  real trim_pct, temp_pct_per_k, offset_pct, offset_scale_per_k, clock_delay_ps, duty_ps, skew_ps;
  real realign_ps[RUNS];
  real phase_ps[PHASE_KNOTS];
  bit have_codes, have_trim, have_temp, have_offset, have_scale, have_realign, have_clock, have_duty, have_skew;
  bit have_phase;
  bit ready;

  real next_edge, queued_edge;
  bit queued, clock_rising;

  // the half period is recomputed only when a control moves
  int cached_band, cached_dac, cached_trim;
  real cached_kelvin, cached_half;

  initial begin
    for (int index = 0; index < BANDS; index++) band_points[index] = 0;
    {have_codes, have_trim, have_temp, have_offset, have_scale, have_realign, have_clock, have_duty, have_skew} = 0;
    have_phase = 0;
    ready = 0;
    next_edge = 5;
    queued = 0;
    clock_rising = 0;
    cached_band = -1;
    fll_clk = 0;
  end

  function automatic bit take(string name, int count, int fd);
    if (name == "osc_dac_codes") begin
      expect_count(name, count, POINTS, POINTS);
      for (int index = 0; index < POINTS; index++) dac_codes[index] = next_value(fd, name);
      have_codes = 1;
      return 1;
    end
    for (int index = 0; index < BANDS; index++)
      if (name == $sformatf("osc_band%0d_ghz", index)) begin
        if (count != 2 && count != POINTS) $fatal(1, "parameter file: %s needs 2 or 5 values", name);
        for (int point = 0; point < count; point++) band_ghz[index * POINTS + point] = next_value(fd, name);
        band_points[index] = count;
        return 1;
      end
    if (name == "osc_realign_ps") begin
      expect_count(name, count, RUNS, RUNS);
      for (int index = 0; index < RUNS; index++) realign_ps[index] = next_value(fd, name);
      have_realign = 1;
      return 1;
    end
    if (name == "osc_phase_ps") begin
      expect_count(name, count, PHASE_KNOTS, PHASE_KNOTS);
      for (int index = 0; index < PHASE_KNOTS; index++) phase_ps[index] = next_value(fd, name);
      have_phase = 1;
      return 1;
    end
    if (name == "osc_trim_pct_per_code") begin
      expect_count(name, count, 1, 1);
      trim_pct = next_value(fd, name);
      have_trim = 1;
    end else if (name == "osc_temp_pct_per_k") begin
      expect_count(name, count, 1, 1);
      temp_pct_per_k = next_value(fd, name);
      have_temp = 1;
    end else if (name == "osc_offset_pct") begin
      expect_count(name, count, 1, 1);
      offset_pct = next_value(fd, name);
      have_offset = 1;
    end else if (name == "osc_offset_scale_per_k") begin
      expect_count(name, count, 1, 1);
      offset_scale_per_k = next_value(fd, name);
      have_scale = 1;
    end else if (name == "clock_delay_ps") begin
      expect_count(name, count, 1, 1);
      clock_delay_ps = next_value(fd, name);
      have_clock = 1;
    end else if (name == "clock_duty_ps") begin
      expect_count(name, count, 1, 1);
      duty_ps = next_value(fd, name);
      have_duty = 1;
    end else if (name == "osc_skew_ps") begin
      expect_count(name, count, 1, 1);
      skew_ps = next_value(fd, name);
      have_skew = 1;
    end else return 0;
    return 1;
  endfunction

  function automatic void check();
    if (!(have_codes && have_trim && have_temp && have_offset && have_scale && have_realign && have_clock && have_duty
          && have_skew && have_phase))
      $fatal(1, "parameter file: an oscillator parameter is missing");
    for (int index = 0; index < POINTS; index++)
      assert (dac_codes[index] == 16 * index - (index == POINTS - 1))
      else $fatal(1, "osc_dac_codes must be 0 16 32 48 63");
    for (int index = 0; index < BANDS; index++) begin
      if (band_points[index] == 0) $fatal(1, "parameter file: osc_band%0d_ghz is missing", index);
      for (int point = 0; point < band_points[index]; point++) begin
        expect_range("oscillator frequency (GHz)", band_ghz[index * POINTS + point], 1.0, 40.0);
        if (point > 0)
          assert ((band_ghz[index * POINTS + point] - band_ghz[index * POINTS + point - 1])
                  * (band_ghz[index * POINTS + band_points[index] - 1] - band_ghz[index * POINTS]) > 0)
          else $fatal(1, "osc_band%0d_ghz is not monotonic", index);
      end
    end
    expect_range("osc_trim_pct_per_code", trim_pct, -1.0, 1.0);
    expect_range("osc_temp_pct_per_k", temp_pct_per_k, -2.0, 2.0);
    expect_range("osc_offset_pct", offset_pct, -5.0, 5.0);
    expect_range("osc_offset_scale_per_k", offset_scale_per_k, -0.05, 0.05);
    expect_range("clock_delay_ps", clock_delay_ps, 0.0, 500.0);
    expect_range("clock_duty_ps", duty_ps, -10.0, 10.0);
    expect_range("osc_skew_ps", skew_ps, -10.0, 10.0);
    for (int index = 0; index < RUNS; index++) expect_range("osc_realign_ps", realign_ps[index], 1.0, 2 * UI_PS);
    for (int index = 0; index < PHASE_KNOTS; index++)
      expect_range("osc_phase_ps", phase_ps[index], -UI_PS / 2, UI_PS / 2);
    ready = 1;
  endfunction

  // monotone cubic Hermite (Fritsch and Carlson) through the characterised codes
  function automatic real pchip(int index, real code);
    real width[POINTS - 1], slope[POINTS - 1], tangent[POINTS];
    int segment;
    real position, h00, h10, h01, h11;
    for (int point = 0; point < POINTS - 1; point++) begin
      width[point] = dac_codes[point + 1] - dac_codes[point];
      slope[point] = (band_ghz[index * POINTS + point + 1] - band_ghz[index * POINTS + point]) / width[point];
    end
    for (int point = 1; point < POINTS - 1; point++)
      if (slope[point - 1] * slope[point] <= 0) tangent[point] = 0;
      else begin
        real left, right;
        left = 2 * width[point] + width[point - 1];
        right = width[point] + 2 * width[point - 1];
        tangent[point] = (left + right) / (left / slope[point - 1] + right / slope[point]);
      end
    tangent[0] = end_tangent(width[0], width[1], slope[0], slope[1]);
    tangent[POINTS - 1] = end_tangent(width[POINTS - 2], width[POINTS - 3], slope[POINTS - 2], slope[POINTS - 3]);

    segment = 0;
    while (segment < POINTS - 2 && code > dac_codes[segment + 1]) segment++;
    position = (code - dac_codes[segment]) / width[segment];
    h00 = (1 + 2 * position) * (1 - position) * (1 - position);
    h10 = position * (1 - position) * (1 - position);
    h01 = position * position * (3 - 2 * position);
    h11 = position * position * (position - 1);
    return h00 * band_ghz[index * POINTS + segment] + h10 * width[segment] * tangent[segment]
           + h01 * band_ghz[index * POINTS + segment + 1] + h11 * width[segment] * tangent[segment + 1];
  endfunction

  function automatic real end_tangent(real near_width, real far_width, real near_slope, real far_slope);
    real tangent;
    tangent = ((2 * near_width + far_width) * near_slope - near_width * far_slope) / (near_width + far_width);
    if (tangent * near_slope <= 0) return 0;
    if (near_slope * far_slope < 0 && tangent * tangent > 9 * near_slope * near_slope) return 3 * near_slope;
    return tangent;
  endfunction

  // a band known at its ends only is taken as a straight line between them
  function automatic real tuning_ghz(int index, int code);
    assert (index >= 0 && index < BANDS && code >= 0 && code <= 63) else $fatal(1, "band %0d dac %0d", index, code);
    if (band_points[index] == 2)
      return band_ghz[index * POINTS] + (band_ghz[index * POINTS + 1] - band_ghz[index * POINTS]) * code / 63.0;
    return pchip(index, code);
  endfunction

  function automatic real replica_hz(int index, int code, real kelvin);
    assert (kelvin >= -200 && kelvin <= 200) else $fatal(1, "dtemp %g K is out of range", kelvin);
    return 1e9 * tuning_ghz(index, code) * (1 + temp_pct_per_k * kelvin / 100);
  endfunction

  function automatic real main_hz(int index, int code, int trim_code, real kelvin);
    assert (trim_code >= 0 && trim_code <= 63) else $fatal(1, "trim %0d out of range", trim_code);
    return replica_hz(index, code, kelvin) * (1 + offset_pct * (1 + offset_scale_per_k * kelvin) / 100)
           * (1 + trim_pct * (trim_code - TRIM_MIDDLE) / 100);
  endfunction

  function automatic real half_period_ps();
    int band_now, dac_now, trim_now;
    band_now = $isunknown(band) ? 0 : int'(band);
    dac_now = $isunknown(dac) ? 0 : int'(dac);
    trim_now = $isunknown(trim) ? 0 : int'(trim);
    if (band_now != cached_band || dac_now != cached_dac || trim_now != cached_trim || dtemp != cached_kelvin) begin
      cached_band = band_now;
      cached_dac = dac_now;
      cached_trim = trim_now;
      cached_kelvin = dtemp;
      cached_half = 0.5e12 / main_hz(band_now, dac_now, trim_now, dtemp);
    end
    return cached_half;
  endfunction

  // main ring output edges, before the clock path
  function automatic real pending();
    return next_edge;
  endfunction

  // the same edge at the ddff, rising and falling in turn
  function automatic real at_ddff(real edge_time);
    clock_rising = !clock_rising;
    return edge_time + clock_delay_ps + (clock_rising ? duty_ps : -duty_ps) / 2;
  endfunction

  function automatic real fire();
    real edge_time;
    edge_time = next_edge;
    if (queued) next_edge = queued_edge;
    else next_edge = edge_time + half_period_ps();
    queued = 0;
    return edge_time;
  endfunction

  // G, held at its end values beyond half a UI either way
  function automatic real phase_response(real error_ps);
    real position, share;
    int segment;
    position = error_ps / UI_PS * (PHASE_KNOTS - 1) + (PHASE_KNOTS - 1) / 2.0;
    if (position <= 0) return phase_ps[0];
    if (position >= PHASE_KNOTS - 1) return phase_ps[PHASE_KNOTS - 1];
    segment = int'($floor(position));
    share = position - segment;
    return phase_ps[segment] + share * (phase_ps[segment + 1] - phase_ps[segment]);
  endfunction

  // run counts the UIs since the previous data edge, 8 standing for 8 or more. an edge more than a quarter
  // period ahead of the target fires as it is, and the one after it is moved
  function automatic void realign(real data_edge, int run, bit rising);
    real target, half, free_running;
    bit later;
    if (run < 1) run = 1;
    if (run > RUNS) run = RUNS;
    target = data_edge + realign_ps[run - 1] + (rising ? skew_ps : -skew_ps) / 2;
    half = half_period_ps();
    later = !queued && next_edge < target - half / 2;
    free_running = queued ? queued_edge : later ? next_edge + half : next_edge;
    target += phase_response(free_running - target);
    if (queued || later) begin
      queued = 1;
      queued_edge = target;
    end else next_edge = target;
  endfunction

  // replica over 64, its phase carried over any change of the controls
  always begin
    real half;
    if (!ready) #1;
    else begin
      half = 32e12 / replica_hz($isunknown(band) ? 0 : int'(band), $isunknown(dac) ? 0 : int'(dac), dtemp);
      #(half) fll_clk = ~fll_clk;
    end
  end

endmodule
