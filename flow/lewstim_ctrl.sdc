# ------------------------------------------------------------------------------
# lewstim_ctrl.sdc    Timing constraints of the calibration controller
# ------------------------------------------------------------------------------

current_design lewstim_ctrl

# ---------------------------------------------------------------- clock
set clk_period 1000.0

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------- drivers and loads
# The core's ports are assumed to be driven by sg13g2_buf_4. cmp comes from
# the level-down shifter, whose output stage is a minimum inverter.
set core_inputs [get_ports {pulse width[*] amp[*] hv}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk rst_n}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $core_inputs
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports cmp]

# Every output drives one level-up shifter: its input inverter and the
# 2/0.45 um thick-oxide pull-down, about 7 fF, and the wire to it.
set_load 0.01 [all_outputs]
set_max_fanout 8 [current_design]

# ---------------------------------------------------------------- port budgets
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# pulse, width, amp and hv come from the implant's digital core on this clock.
# Its registers and logic are given half the period, and a short path
# there may change them right at the edge.
set_input_delay {*}$outside -max 500.0 $core_inputs
set_input_delay {*}$outside -min 0.0   $core_inputs

# cmp is the comparator's decision, about 200 ns after the cmp_clk strobe
# that this block launches, through the level-up shifter, the latch and the
# level-down shifter. 300 ns keeps 100 ns for the slow corner. It can move
# no sooner than one shifter delay after an edge of cmp_clk or cmp_rst.
set_input_delay {*}$outside -max 300.0 [get_ports cmp]
set_input_delay {*}$outside -min 5.0   [get_ports cmp]

# Every output is registered and goes to a level-up shifter. The shifter and
# the analog block behind it get the second half of the period.
set_output_delay {*}$outside -max 500.0 [all_outputs]
set_output_delay {*}$outside -min 0.0   [all_outputs]

# ---------------------------------------------------------------- asynchronous reset
# rst_n only clears the two synchroniser stages, and its release is
# resynchronised by them, so it keeps a 10 ns bound to those pins and no
# removal check.
set_input_delay 0.0 -clock clk [get_ports rst_n]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
