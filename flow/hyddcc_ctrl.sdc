set period 100.0

# clocks
create_clock -name sclk -period $period [get_ports sclk]

# The tester raises SLE while SCLK is low, at least half a period after the last shift edge, so
# SLE is a clock at the same rate offset by half a period and the shift-to-mode crossing is timed.
create_clock -name sle -period $period -waveform [list [expr {$period / 2}] $period] [get_ports sle]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# tester channels
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.01 [all_outputs]

# SDI changes on the falling SCLK edge, within 10 ns of it
set_input_delay -clock sclk -max 60.0 [get_ports sdi]
set_input_delay -clock sclk -min 40.0 [get_ports sdi]

# SDO is strobed 10 ns before the next rising edge, with 10 ns of channel skew
set_output_delay -clock sclk -max 20.0 [get_ports sdo]
set_output_delay -clock sclk -min 0.0 [get_ports sdo]

# the test lines feed level shifters and the switch driver, which settle over microseconds
set_output_delay -clock sle -max 50.0 [get_ports {t1 t2 t3 t4 t5}]
set_output_delay -clock sle -min 0.0 [get_ports {t1 t2 t3 t4 t5}]

# RST_N and por_n are asynchronous and are released only while SCLK and SLE are idle (the tester
# holds both low, and neither toggles while vddl comes up). Each gets a bound on its delay to the
# flops in place of a recovery check, and no removal check.
set_max_delay 20.0 -ignore_clock_latency -from [get_ports {rst_n por_n}]
set_false_path -hold -from [get_ports {rst_n por_n}]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05
