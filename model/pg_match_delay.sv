`timescale 1ps/1fs

// d(t) = y(t - M(interval) -+ skew / 2), the data path from the limamp to the ddff: each data edge takes the delay
// M of the interval since the edge before it, a straight line between the delays at 0.5, 1, 2 .. 8 UI and held
// beyond them, plus half the skew after a rising edge or less half after a falling one, plus the trim code
// (two's complement) times the measured delay a code
module pg_match_delay (
  input logic [4:0] trim
);
  import pg_model_pkg::*;

  localparam int KNOTS = 9;

  real delay_ps[KNOTS];
  localparam int TRIM_LOWEST = -16;
  localparam int TRIM_HIGHEST = 15;

  real skew_ps, trim_ps;
  bit have_delay, have_skew, have_trim;

  initial begin
    have_delay = 0;
    have_skew = 0;
    have_trim = 0;
  end

  function automatic bit take(string name, int count, int fd);
    if (name == "match_delay_ps") begin
      expect_count(name, count, KNOTS, KNOTS);
      for (int index = 0; index < KNOTS; index++) delay_ps[index] = next_value(fd, name);
      have_delay = 1;
    end else if (name == "match_delay_skew_ps") begin
      expect_count(name, count, 1, 1);
      skew_ps = next_value(fd, name);
      have_skew = 1;
    end else if (name == "match_delay_trim_ps_per_code") begin
      expect_count(name, count, 1, 1);
      trim_ps = next_value(fd, name);
      have_trim = 1;
    end else return 0;
    return 1;
  endfunction

  function automatic void check();
    if (!(have_delay && have_skew && have_trim)) $fatal(1, "parameter file: a match_delay parameter is missing");
    for (int index = 0; index < KNOTS; index++) expect_range("match_delay_ps", delay_ps[index], 0.0, 500.0);
    expect_range("match_delay_skew_ps", skew_ps, -10.0, 10.0);
    expect_range("match_delay_trim_ps_per_code", trim_ps, -10.0, 10.0);
  endfunction

  function automatic int trim_code();
    return $isunknown(trim) ? 0 : int'($signed(trim));
  endfunction

  // the trim's own share at the code that lengthens (or shortens) the delay most
  function automatic real trim_extreme(bit longest);
    real low, high;
    low = TRIM_LOWEST * trim_ps;
    high = TRIM_HIGHEST * trim_ps;
    return longest ? (low > high ? low : high) : (low < high ? low : high);
  endfunction

  // the knots lie at 0.5 UI and then at every whole UI from 1 to 8
  function automatic real knot_ui(int index);
    return index == 0 ? 0.5 : index;
  endfunction

  function automatic real delay_after(real interval_ps, bit rising);
    real position, share;
    int segment;
    position = interval_ps / UI_PS;
    if (position < knot_ui(0)) position = knot_ui(0);
    if (position > knot_ui(KNOTS - 1)) position = knot_ui(KNOTS - 1);
    segment = 0;
    while (segment < KNOTS - 2 && position > knot_ui(segment + 1)) segment++;
    share = (position - knot_ui(segment)) / (knot_ui(segment + 1) - knot_ui(segment));
    return delay_ps[segment] + share * (delay_ps[segment + 1] - delay_ps[segment]) + (rising ? skew_ps : -skew_ps) / 2
           + trim_code() * trim_ps;
  endfunction

  function automatic real shortest();
    real found;
    found = delay_ps[0];
    for (int index = 1; index < KNOTS; index++) if (delay_ps[index] < found) found = delay_ps[index];
    return found - (skew_ps < 0 ? -skew_ps : skew_ps) / 2 + trim_extreme(0);
  endfunction

  function automatic real longest();
    real found;
    found = delay_ps[0];
    for (int index = 1; index < KNOTS; index++) if (delay_ps[index] > found) found = delay_ps[index];
    return found + (skew_ps < 0 ? -skew_ps : skew_ps) / 2 + trim_extreme(1);
  endfunction

endmodule
