`timescale 1ps/1fs

// q = 1 when the mean of d over [t - setup, t + hold] exceeds the offset
module pg_sampler;
  import pg_model_pkg::*;

  localparam int HISTORY = 1024;
  localparam int POINTS = 9;

  real offset_v, setup_ps, hold_ps;
  bit have_offset, have_setup, have_hold;
  real history[HISTORY];
  longint newest;

  initial begin
    have_offset = 0;
    have_setup = 0;
    have_hold = 0;
    newest = 0;
  end

  function automatic bit take(string name, int count, int fd);
    if (name == "sampler_offset_v") begin
      expect_count(name, count, 1, 1);
      offset_v = next_value(fd, name);
      have_offset = 1;
    end else if (name == "sampler_setup_ps") begin
      expect_count(name, count, 1, 1);
      setup_ps = next_value(fd, name);
      have_setup = 1;
    end else if (name == "sampler_hold_ps") begin
      expect_count(name, count, 1, 1);
      hold_ps = next_value(fd, name);
      have_hold = 1;
    end else return 0;
    return 1;
  endfunction

  function automatic void check(real shortest_ps, real longest_ps);
    if (!(have_offset && have_setup && have_hold)) $fatal(1, "parameter file: a sampler parameter is missing");
    expect_range("sampler_offset_v", offset_v, -0.2, 0.2);
    expect_range("sampler_setup_ps", setup_ps, -15.0, 15.0);
    expect_range("sampler_hold_ps", hold_ps, -15.0, 15.0);
    assert (setup_ps + hold_ps >= 0 && setup_ps + hold_ps <= 30)
    else $fatal(1, "sampler window from setup %g ps and hold %g ps is not 0 to 30 ps wide", setup_ps, hold_ps);
    assert (shortest_ps >= hold_ps && longest_ps + setup_ps < HISTORY - 2)
    else $fatal(1, "match_delay_ps from %g ps does not cover the hold time %g ps", shortest_ps, hold_ps);
  endfunction

  function automatic void fill(longint now, real value);
    for (int index = 0; index < HISTORY; index++) history[index] = value;
    newest = now;
  endfunction

  function automatic void push(longint now, real value);
    history[now % HISTORY] = value;
    newest = now;
  endfunction

  function automatic real value_at(real time_ps);
    longint sample;
    real fraction;
    sample = longint'($floor(time_ps));
    assert (sample >= newest - HISTORY + 2 && sample + 1 <= newest)
    else $fatal(1, "sampler reads %g ps, outside its history to %0d ps", time_ps, newest);
    fraction = time_ps - sample;
    return history[sample % HISTORY] + fraction * (history[(sample + 1) % HISTORY] - history[sample % HISTORY]);
  endfunction

  function automatic bit decide(real time_ps);
    real sum;
    if (setup_ps + hold_ps == 0) return value_at(time_ps + hold_ps) > offset_v;
    sum = 0;
    for (int point = 0; point < POINTS; point++)
      sum += value_at(time_ps - setup_ps + (setup_ps + hold_ps) * point / (POINTS - 1.0));
    return sum / POINTS > offset_v;
  endfunction

endmodule
