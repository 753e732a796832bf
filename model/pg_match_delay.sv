`timescale 1ps/1fs

// d(t) = y(t - delay), the data path from the limamp to the ddff
module pg_match_delay;
  import pg_model_pkg::*;

  real delay_ps;
  bit have_delay;

  initial have_delay = 0;

  function automatic bit take(string name, int count, int fd);
    if (name != "match_delay_ps") return 0;
    expect_count(name, count, 1, 1);
    delay_ps = next_value(fd, name);
    have_delay = 1;
    return 1;
  endfunction

  function automatic void check();
    if (!have_delay) $fatal(1, "parameter file: match_delay_ps is missing");
    expect_range("match_delay_ps", delay_ps, 0.0, 500.0);
  endfunction

endmodule
