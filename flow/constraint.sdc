current_design sequencer

# The flops on the falling edge are timed by this clock as half-cycle paths and need no exception.
set clk_period 50.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_transition 1.0 [get_clocks clk]

# rst_n, range_i and dir_i are asynchronous and synchronised inside, so these delays only bound
# the checks at the first synchroniser stages
set_input_delay [expr 0.2 * $clk_period] -clock clk [get_ports {rst_n range_i dir_i}]
set_input_transition 1.0 [get_ports {rst_n range_i dir_i}]

# outputs go to the level shifters and the column counters
set_output_delay [expr 0.2 * $clk_period] -clock clk [all_outputs]

# Each phase line carries about 30 fF of wire to the macro's edge and one level shifter input:
# a 4/0.45 um hv NMOS of about 10 fF in the buffered shifters of steer and xfer, a 12/0.45 um one
# of about 30 fF in the latch shifters of the others.
set_load 0.04 [get_ports {steer steer_n xfer xfer_n}]
set_load 0.06 [get_ports {rst rst_n_out samp_top samp_top_n samp_bot samp_bot_n az az_n drive drive_n}]
set_load 0.06 [get_ports {preset preset_n slow slow_n dir dir_n}]
set_load 0.05 [get_ports cnt_en]

# derate at both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05
