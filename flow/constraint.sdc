current_design pg_logic

# clocks
create_clock -name refclk -period 8.0 [get_ports refclk]
create_clock -name wclk -period 4.0 [get_ports wclk]
create_clock -name fll_clk -period 8.0 [get_ports fll_clk]
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# the three clocks are unrelated. Each crossing is a Gray count behind a two-stage synchroniser or a toggle
# handshake whose held sums stay still until the acknowledge returns, so no path between them is timed
set_clock_groups -asynchronous -group refclk -group wclk -group fll_clk

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# word from the tspc_demux8 word latches, launched on the falling edge of wclk and captured here on the rising
# edge. The latch output follows the falling edge by about 0.1 ns at typical (DR-19 in the design review).
# No cmos_demux figure gives it at slow, so 0.5 ns is allowed, which still leaves 1.5 ns of the half period.
set_input_delay -clock wclk -clock_fall -max 0.5 [get_ports word*]
set_input_delay -clock wclk -clock_fall -min 0.0 [get_ports word*]

# register port, reset and idle on refclk
set refclk_inputs [get_ports {addr* wdata* wr idle rst_n}]
set_input_delay -clock refclk -max 2.0 $refclk_inputs
set_input_delay -clock refclk -min 0.0 $refclk_inputs

# codes to the slice and the register read
set refclk_outputs [get_ports {rdata* band* dac* trim* ctle_code* dcc_trim* d_trim* status*}]
set_output_delay -clock refclk -max 2.0 $refclk_outputs
set_output_delay -clock refclk -min 0.0 $refclk_outputs

# gearbox output, launched by wclk registers
set_output_delay -clock wclk -max 1.0 [get_ports {hclk data*}]
set_output_delay -clock wclk -min 0.0 [get_ports {hclk data*}]
