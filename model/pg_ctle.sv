`timescale 1ps/1fs

// y = x * g_code, with g_code(t) = d/dt a_code(t) and a_code the transistor CTLE's unit-step response at 1 ps,
// so a driver edge arrives as H(t) = (h * g_code)(t), h being the channel's step response
module pg_ctle;
  import pg_model_pkg::*;

  localparam int CODES = 8;
  localparam int LANES = 3;
  localparam int MAX_LENGTH = 2048;
  // an edge older than its reach adds only its settled value, and one older than near is smooth enough over a
  // UI to be taken as a parabola through three points, both within this share of the victim's peak
  localparam real SETTLED = 3e-4;

  localparam int MAX_CHANNEL = 8192;
  localparam int MAX_RESPONSE = MAX_CHANNEL + MAX_LENGTH;

  // fixed arrays, because verilator keeps a dynamic array in a deque
  real step[CODES * MAX_LENGTH];
  int step_length[CODES];
  real channel_step[LANES * MAX_CHANNEL];
  int channel_length;
  real response[LANES * MAX_RESPONSE];
  int response_length;
  real settled[LANES];
  int reach[LANES];
  int near[LANES];
  int code_prepared;
  real taps[MAX_LENGTH];

  // the ctle output over the coming UI, one value a picosecond
  localparam int CHUNK = 64;
  real chunk[CHUNK];

  initial begin
    for (int code = 0; code < CODES; code++) step_length[code] = 0;
    code_prepared = -1;
  end

  function automatic bit take(string name, int count, int fd);
    for (int code = 0; code < CODES; code++)
      if (name == $sformatf("ctle_code%0d_step", code)) begin
        expect_count(name, count, 16, MAX_LENGTH);
        for (int sample = 0; sample < count; sample++) step[code * MAX_LENGTH + sample] = next_value(fd, name);
        step_length[code] = count;
        return 1;
      end
    return 0;
  endfunction

  function automatic void check();
    for (int code = 0; code < CODES; code++) begin
      if (step_length[code] == 0) $fatal(1, "parameter file: ctle_code%0d_step is missing", code);
      expect_range("ctle step at 0 ps", step[code * MAX_LENGTH], -0.05, 0.05);
      expect_range("ctle dc gain", step[code * MAX_LENGTH + step_length[code] - 1], 0.05, 20.0);
    end
  endfunction

  function automatic real impulse_at(int code, int sample);
    if (sample < 0 || sample >= step_length[code]) return 0;
    if (sample == 0) return step[code * MAX_LENGTH];
    return step[code * MAX_LENGTH + sample] - step[code * MAX_LENGTH + sample - 1];
  endfunction

  function automatic void begin_channel(int length);
    assert (length <= MAX_CHANNEL) else $fatal(1, "channel response longer than %0d ps", MAX_CHANNEL);
    channel_length = length;
    code_prepared = -1;
  endfunction

  function automatic void load_channel(int lane, int sample, real value);
    channel_step[lane * MAX_CHANNEL + sample] = value;
  endfunction

  function automatic real magnitude(real value);
    return value < 0 ? -value : value;
  endfunction

  // largest error of a parabola through a UI of the response starting at sample
  function automatic real parabola_error(int lane, int sample);
    real first, middle, last, worst;
    first = response_at(lane, sample);
    middle = response_at(lane, sample + UI_PS / 2);
    last = response_at(lane, sample + UI_PS);
    worst = 0;
    for (int point = 1; point < UI_PS; point += 4) begin
      real error;
      error = magnitude(response_at(lane, sample + point) - parabola(first, middle, last, point / UI_PS));
      if (error > worst) worst = error;
    end
    return worst;
  endfunction

  function automatic real parabola(real first, real middle, real last, real position);
    return first + position * (4 * middle - 3 * first - last)
           + position * position * (2 * first - 4 * middle + 2 * last);
  endfunction

  function automatic void prepare(int code);
    real peak, largest;
    int tap_count;
    assert (code >= 0 && code < CODES) else $fatal(1, "ctle code %0d out of range", code);
    if (code == code_prepared) return;
    response_length = channel_length + step_length[code];

    // taps past the last one above a millionth of the largest add nothing, so they are left out
    tap_count = 1;
    largest = 0;
    for (int tap = 0; tap < step_length[code]; tap++) begin
      taps[tap] = impulse_at(code, tap);
      if (magnitude(taps[tap]) > largest) largest = magnitude(taps[tap]);
    end
    for (int tap = 0; tap < step_length[code]; tap++) if (magnitude(taps[tap]) > 1e-6 * largest) tap_count = tap + 1;

    for (int lane = 0; lane < LANES; lane++) begin
      for (int sample = 0; sample < response_length; sample++) begin
        real sum;
        sum = 0;
        for (int tap = 0; tap < tap_count && tap <= sample; tap++)
          sum += channel_step[lane * MAX_CHANNEL + (sample - tap < channel_length ? sample - tap : channel_length - 1)]
                 * taps[tap];
        response[lane * MAX_RESPONSE + sample] = sum;
      end
      settled[lane] = response[lane * MAX_RESPONSE + response_length - 1];
    end

    peak = 0;
    for (int sample = 0; sample < response_length; sample++)
      if (magnitude(response[sample] - settled[0]) > peak) peak = magnitude(response[sample] - settled[0]);
    for (int lane = 0; lane < LANES; lane++) begin
      reach[lane] = 1;
      near[lane] = 0;
      for (int sample = 0; sample < response_length; sample++) begin
        if (magnitude(response[lane * MAX_RESPONSE + sample] - settled[lane]) > SETTLED * peak)
          reach[lane] = sample + 1;
        if (sample + UI_PS < response_length && parabola_error(lane, sample) > SETTLED * peak) near[lane] = sample + 1;
      end
    end
    code_prepared = code;
  endfunction

  // response of the ctle output to one driver step on a lane, time_ps after the step leaves the driver
  function automatic real response_at(int lane, real time_ps);
    int sample;
    real fraction;
    if (time_ps <= 0) return 0;
    if (time_ps >= response_length - 1) return settled[lane];
    sample = $rtoi(time_ps);
    fraction = time_ps - sample;
    return response[lane * MAX_RESPONSE + sample]
           + fraction * (response[lane * MAX_RESPONSE + sample + 1] - response[lane * MAX_RESPONSE + sample]);
  endfunction

  function automatic void clear_chunk(real value);
    for (int sample = 0; sample < CHUNK; sample++) chunk[sample] = value;
  endfunction

  // adds step x H_lane(t - edge) at t = first + k ps, the edge at whole + fraction ps
  function automatic void add_edge(int lane, real step, longint first, longint whole, real fraction, int count);
    longint offset;
    int base;
    offset = first - whole;
    base = lane * MAX_RESPONSE;
    for (int sample = 0; sample < count; sample++) begin
      longint index;
      index = offset + sample;
      if (index >= response_length) chunk[sample] += step * settled[lane];
      else if (index >= 1)
        chunk[sample] += step * (fraction * response[base + index - 1] + (1 - fraction) * response[base + index]);
    end
  endfunction

endmodule
