`timescale 1ps/1fs

// v(t) = sum_k s_k p(t - k UI), s_k = +1 or -1, with p the ladder's pulse response at the receiver pads for one
// UI of the bench driver (+0.4 V differential, 25 ps edges). as edges: v(t) = -h(inf) + sum_e ds_e h(t - t_e),
// h(t) = sum_n p(t - n UI), ds_e = +2 or -2.
module pg_channel;
  import pg_model_pkg::*;

  localparam int CHANNELS = 2;
  localparam int LANES = 3;
  localparam int MAX_LENGTH = 8192;

  real pulse[CHANNELS * LANES * MAX_LENGTH];
  int pulse_length[CHANNELS * LANES];
  real step[LANES * MAX_LENGTH];
  int step_length;

  initial begin
    for (int table_index = 0; table_index < CHANNELS * LANES; table_index++) pulse_length[table_index] = 0;
  end

  function automatic int table_of(string name);
    string names[CHANNELS * LANES];
    names = '{"channel_long_victim", "channel_long_fext_a", "channel_long_fext_b",
              "channel_short_victim", "channel_short_fext_a", "channel_short_fext_b"};
    for (int index = 0; index < CHANNELS * LANES; index++) if (names[index] == name) return index;
    return -1;
  endfunction

  function automatic bit take(string name, int count, int fd);
    int index;
    index = table_of(name);
    if (index < 0) return 0;
    expect_count(name, count, 64, MAX_LENGTH);
    for (int sample = 0; sample < count; sample++) pulse[index * MAX_LENGTH + sample] = next_value(fd, name);
    pulse_length[index] = count;
    return 1;
  endfunction

  function automatic void check();
    for (int index = 0; index < CHANNELS * LANES; index++) begin
      real peak;
      if (pulse_length[index] == 0) $fatal(1, "parameter file: a channel pulse response is missing (table %0d)", index);
      peak = 0;
      for (int sample = 0; sample < pulse_length[index]; sample++) begin
        real value;
        value = pulse[index * MAX_LENGTH + sample];
        if (value > peak) peak = value;
        if (-value > peak) peak = -value;
        expect_range("channel pulse sample", value, -1.0, 1.0);
      end
      if (index % LANES == 0) expect_range("victim pulse peak", peak, 0.01, 1.0);
    end
  endfunction

  // catmull-rom between samples, because a straight line across a fast edge leaves a ripple in the step
  function automatic real pulse_at(int index, real time_ps);
    int sample, base;
    real fraction, prior, here, next, later;
    sample = $rtoi($floor(time_ps));
    fraction = time_ps - sample;
    base = index * MAX_LENGTH + sample;
    prior = sample >= 1 && sample - 1 < pulse_length[index] ? pulse[base - 1] : 0;
    here = sample >= 0 && sample < pulse_length[index] ? pulse[base] : 0;
    next = sample >= -1 && sample + 1 < pulse_length[index] ? pulse[base + 1] : 0;
    later = sample >= -2 && sample + 2 < pulse_length[index] ? pulse[base + 2] : 0;
    if (fraction == 0) return here;
    return here + 0.5 * fraction * (next - prior)
           + fraction * fraction * (prior - 2.5 * here + 2 * next - 0.5 * later)
           + fraction * fraction * fraction * (1.5 * (here - next) + 0.5 * (later - prior));
  endfunction

  // step responses of one channel, every lane to the same length
  function automatic void select(int channel);
    assert (channel >= 0 && channel < CHANNELS) else $fatal(1, "channel %0d does not exist", channel);
    step_length = 0;
    for (int lane = 0; lane < LANES; lane++)
      if (pulse_length[channel * LANES + lane] > step_length) step_length = pulse_length[channel * LANES + lane];
    for (int lane = 0; lane < LANES; lane++)
      for (int sample = 0; sample < step_length; sample++) begin
        real sum;
        sum = 0;
        for (int bit_index = 0; bit_index * UI_PS <= sample; bit_index++)
          sum += pulse_at(channel * LANES + lane, sample - bit_index * UI_PS);
        step[lane * MAX_LENGTH + sample] = sum;
      end
  endfunction

  function automatic real step_at(int lane, int sample);
    if (sample < 0) return 0;
    if (sample >= step_length) sample = step_length - 1;
    return step[lane * MAX_LENGTH + sample];
  endfunction

endmodule
