`timescale 1ps/1fs

// q = 1 when the mean of d over [t - a/2, t + a/2] exceeds the offset, a being the aperture
module pg_sampler;
  import pg_model_pkg::*;

  localparam int HISTORY = 1024;
  localparam int POINTS = 9;

  real offset_v, aperture_ps;
  bit have_offset, have_aperture;
  real history[HISTORY];
  longint newest;

  initial begin
    have_offset = 0;
    have_aperture = 0;
    newest = 0;
  end

  function automatic bit take(string name, int count, int fd);
    if (name == "sampler_offset_v") begin
      expect_count(name, count, 1, 1);
      offset_v = next_value(fd, name);
      have_offset = 1;
    end else if (name == "sampler_aperture_ps") begin
      expect_count(name, count, 1, 1);
      aperture_ps = next_value(fd, name);
      have_aperture = 1;
    end else return 0;
    return 1;
  endfunction

  function automatic void check(real shortest_ps, real longest_ps);
    if (!(have_offset && have_aperture)) $fatal(1, "parameter file: a sampler parameter is missing");
    expect_range("sampler_offset_v", offset_v, -0.2, 0.2);
    expect_range("sampler_aperture_ps", aperture_ps, 0.0, 30.0);
    assert (shortest_ps >= aperture_ps / 2 && longest_ps + aperture_ps < HISTORY - 2)
    else $fatal(1, "match_delay_ps from %g ps does not cover half the aperture %g ps", shortest_ps, aperture_ps);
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
    if (aperture_ps == 0) return value_at(time_ps) > offset_v;
    sum = 0;
    for (int point = 0; point < POINTS; point++)
      sum += value_at(time_ps + aperture_ps * (point - (POINTS - 1) / 2.0) / (POINTS - 1));
    return sum / POINTS > offset_v;
  endfunction

endmodule
