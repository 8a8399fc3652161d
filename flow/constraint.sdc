# ----------------------------------------------------------------------------
# constraint.sdc  timing constraints of the test logic
# ----------------------------------------------------------------------------

current_design luatic_test

# ---------------------------------------------------------------------------
# Clocks
# ---------------------------------------------------------------------------
# CLK is fastest at 140 kHz (7143 ns) and GATE at CLK/10, 14 kHz (71429 ns).
# Both are constrained a little tighter than that.

set clk_period   7000.0
set gate_period  70000.0

create_clock -name CLK  -period $clk_period  [get_ports CLK]
create_clock -name GATE -period $gate_period [get_ports GATE]
set_clock_uncertainty -setup 0.5 [all_clocks]
set_clock_uncertainty -hold  0.1 [all_clocks]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# tester timing
# The tester moves TEST and RST_N 2 to 20 ns after its own GATE rising edge,
# and strobes SOUT at the falling edge with 20 ns of set-up.
set_input_delay  -clock GATE -max 20.0 [get_ports {TEST RST_N}]
set_input_delay  -clock GATE -min 2.0  [get_ports {TEST RST_N}]
set_output_delay -clock GATE -max [expr {$gate_period / 2 + 20.0}] [get_ports SOUT]
set_output_delay -clock GATE -min 0.0  [get_ports SOUT]

# ---------------------------------------------------------------------------
# Crossings
# ---------------------------------------------------------------------------

# The window enters the CLK domain through the two flops window_sync[1:0],
# so the path into the first flop is bounded instead of timed against CLK,
# and its hold check is meaningless between unrelated clocks.
set_max_delay 50.0 -ignore_clock_latency -from [get_cells {window$*}] -to [get_clocks CLK]
set_false_path -hold -from [get_cells {window$*}] -to [get_clocks CLK]

# The shift register loads the count four GATE periods after the window
# closes. The count stopped three CLK periods after the close at the latest,
# which leaves it still for at least 37 CLK periods, so one CLK period bounds
# the path and its hold check does not apply.
set_max_delay $clk_period -ignore_clock_latency -from [get_cells count*] -to [get_clocks GATE]
set_false_path -hold -from [get_cells count*] -to [get_clocks GATE]

# TEST and RST_N only clear the two reset-release pairs, which each domain
# leaves through its own two flops. Their release is asynchronous to both
# clocks, so the path gets a bound and no removal check.
set_max_delay 100.0 -ignore_clock_latency -from [get_ports {TEST RST_N}]
set_false_path -hold -from [get_ports {TEST RST_N}]
