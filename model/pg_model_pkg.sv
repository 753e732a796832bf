`timescale 1ps/1fs

package pg_model_pkg;

  localparam real UI_PS = 62.5;

  // one value of a parameter line; anything that is not a finite number stops the run
  function automatic real next_value(int fd, string name);
    real value;
    int status;
    status = $fscanf(fd, "%f", value);
    if (status != 1) $fatal(1, "parameter file: %s is short of values or holds text", name);
    if (value != value || value > 1e30 || value < -1e30)
      $fatal(1, "parameter file: %s holds a value that is not finite", name);
    return value;
  endfunction

  function automatic void expect_count(string name, int count, int low, int high);
    if (count < low || count > high)
      $fatal(1, "parameter file: %s has %0d values, %0d to %0d expected", name, count, low, high);
  endfunction

  function automatic void expect_range(string name, real value, real low, real high);
    assert (value >= low && value <= high)
    else $fatal(1, "parameter %s = %g lies outside %g to %g", name, value, low, high);
  endfunction

endpackage
