# ----------------------------------------------------------------------------
# wakeband_cal.sdc   Timing constraints of the calibration logic
# ----------------------------------------------------------------------------

current_design wakeband_cal

set clk_period   30517.58
set input_max    [expr {0.1 * $clk_period}]
set output_max   [expr {0.1 * $clk_period}]
set crossing_max 1000.0

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------

create_clock -name clk -period $clk_period [get_ports clk]

# Combinational generated clocks on the gate outputs, so that their latency
# is not traced through the enable flops. fclk rises on the falling clk edge.
create_generated_clock -name gclk -source [get_ports clk] -combinational \
    [get_pins u_gclk/X]
create_generated_clock -name fclk -source [get_ports clk] -combinational -invert \
    [get_pins u_fclk/Y]

# calibrate clocks cal_req alone. Its period is nominal, because every path
# out of it is a crossing with its own bound (see below).
create_clock -name calibrate -period $clk_period [get_ports calibrate]

# ----------------------------------------------------------------------------
# Clock gate checks
# ----------------------------------------------------------------------------

# The generated clocks hide the gates from OpenSTA's clock gating inference,
# so each enable gets its gating check as a data check. gate_open may change
# only while clk is low, and hold_n only while clk is high. OpenSTA pairs a
# data check with the related edge one period early, so both checks are
# moved one period later.
set_data_check -rise_from [get_pins u_gclk/A] -to [get_pins u_gclk/B] -setup 0.0
set_data_check -fall_from [get_pins u_gclk/A] -to [get_pins u_gclk/B] -hold  0.0
set_data_check -fall_from [get_pins u_fclk/A] -to [get_pins u_fclk/B] -setup 0.0
set_data_check -rise_from [get_pins u_fclk/A] -to [get_pins u_fclk/B] -hold  0.0
set_multicycle_path  1 -setup -through [get_pins {u_gclk/B u_fclk/B}]
set_multicycle_path -1 -hold  -through [get_pins {u_gclk/B u_fclk/B}]

# gate_open falling ends the last fclk pulse on purpose, while clk is low,
# after the enable flops and ready have taken their values.
set_false_path -through [get_pins u_hold/A] -through [get_pins u_fclk/B]

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

# A kit buffer drives each input. Each output is taken as 20 fF of switch
# gates and wiring in the core.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.02 [all_outputs]

set_input_delay  -clock clk -max $input_max [get_ports {comp enable}]
set_input_delay  -clock clk -min 0.0        [get_ports {comp enable}]
set_output_delay -clock clk -max $output_max [all_outputs]
set_output_delay -clock clk -min 0.0         [all_outputs]

# ----------------------------------------------------------------------------
# Asynchronous paths
# ----------------------------------------------------------------------------

# comp is asynchronous to clk and enters through comp_sync, so it keeps the
# period as its setup bound and has no hold check.
set_false_path -hold -from [get_ports comp]

# enable clears rst_sync at once and its release is synchronised by two
# gclk flops, so the removal check is dropped and recovery keeps its bound.
set_false_path -hold -from [get_ports enable]

# cal_req crosses into cal_sync, gate_sync and the NOR of the clock gate,
# each followed by a second flop, so the crossing keeps a delay bound only.
set_max_delay $crossing_max -ignore_clock_latency -from [get_clocks calibrate]
set_false_path -hold -from [get_clocks calibrate]

# cal_clr clears cal_req from the gclk domain at any time, so its recovery
# check is a delay bound and its removal check is dropped.
set_max_delay $crossing_max -ignore_clock_latency -from [get_clocks gclk] -to [get_clocks calibrate]
set_false_path -hold -from [get_clocks gclk] -to [get_clocks calibrate]
