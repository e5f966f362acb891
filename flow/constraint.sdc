# Boot sequencer of the OTP column, 50 MHz
source /opt/signoff/sdc.tcl

# Clock
create_clock -name clk -period 20 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# On-chip variation, cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
# The column's logic inputs are level shifters and gates of a few fF; 10 fF adds a short wire.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Port budgets from the mean clock arrival
set outside [at_mean_arrival clk]

# dout settles within the access time after rd rises (20 ns, or 40 ns in the blank-margin range) and
# is sampled 40 ns after rd on a rising edge, or 70 ns after it on a falling edge in the blank-margin
# range. A budget of one period, or half a period to the falling edge, with 4 ns outside is therefore
# stricter than the column needs. dout then holds until the next read's access time, hence -min 0.
# rst_n is taken as released in step with clk, so recovery and removal are timed; a release that is
# not would need a synchroniser in front.
set_input_delay {*}$outside -max 4.0 [get_ports {dout rst_n}]
set_input_delay {*}$outside -min 0.0 [get_ports {dout rst_n}]

# ready is asynchronous and lands on the first synchroniser stage. It keeps a bound of one period
# from the port, and no hold check.
set_input_delay -clock clk 0.0 [get_ports ready]
set_max_delay 20 -ignore_clock_latency -from [get_ports ready]
set_false_path -hold -from [get_ports ready]

# The column acts on en, row, rd and the range pins within a read slot of 100 or 200 ns, and the result
# words and done are static once done rises; 4 ns outside is ample for both.
set_output_delay {*}$outside -max 4.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
