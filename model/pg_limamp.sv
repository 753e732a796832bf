`timescale 1ps/1fs

// dy/dt = 2 pi bw (swing tanh(gain x / swing) - y), stepped exactly for an input held over each 1 ps step
module pg_limamp;
  import pg_model_pkg::*;

  real gain, swing, bandwidth_ghz;
  bit have_gain, have_swing, have_bandwidth;
  real state, pole;

  initial begin
    have_gain = 0;
    have_swing = 0;
    have_bandwidth = 0;
    state = 0;
  end

  function automatic bit take(string name, int count, int fd);
    if (name == "limamp_gain") begin
      expect_count(name, count, 1, 1);
      gain = next_value(fd, name);
      have_gain = 1;
    end else if (name == "limamp_swing_v") begin
      expect_count(name, count, 1, 1);
      swing = next_value(fd, name);
      have_swing = 1;
    end else if (name == "limamp_bandwidth_ghz") begin
      expect_count(name, count, 1, 1);
      bandwidth_ghz = next_value(fd, name);
      have_bandwidth = 1;
    end else return 0;
    return 1;
  endfunction

  function automatic void check();
    if (!(have_gain && have_swing && have_bandwidth)) $fatal(1, "parameter file: a limamp parameter is missing");
    expect_range("limamp_gain", gain, 1.0, 1000.0);
    expect_range("limamp_swing_v", swing, 0.05, 1.5);
    expect_range("limamp_bandwidth_ghz", bandwidth_ghz, 1.0, 200.0);
    pole = 1 - $exp(-2 * 3.14159265358979 * bandwidth_ghz * 1e-3);
  endfunction

  // tanh through one exponential, about half the cost of the library's tanh
  function automatic real limit(real x);
    real scaled;
    scaled = 2 * gain * x / swing;
    if (scaled > 80) return swing;
    if (scaled < -80) return -swing;
    return swing * (1 - 2 / ($exp(scaled) + 1));
  endfunction

  function automatic real settle(real x);
    assert (x > -5.0 && x < 5.0) else $fatal(1, "limamp input %g V is out of range", x);
    state = limit(x);
    return state;
  endfunction

  function automatic real advance(real x);
    assert (x > -5.0 && x < 5.0) else $fatal(1, "limamp input %g V is out of range", x);
    state += pole * (limit(x) - state);
    return state;
  endfunction

endmodule
