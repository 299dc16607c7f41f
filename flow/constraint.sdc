current_design search

set period 10.0
set outputs_rise [get_ports {launch bank[*] lock}]
set outputs_fall [get_ports {run hold pfd_rst}]

# reference clock, and the delayed reference from cell 0' that clocks the trial samples
create_clock -name clk -period $period [get_ports clk]
create_clock -name refd -period $period [get_ports refd]

# refd trails clk by the dummy mux and cell 0'. In the lock deck's trials it lags the reference pin by 0.28 to
# 1.03 ns over the corners and crossings, and clk lags the pin by two inverters.
set_clock_latency -source -early 0.2 [get_clocks refd]
set_clock_latency -source -late 1.0 [get_clocks refd]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# analog blocks drive the inputs, and kit buffers load the outputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# every output settles within 2 ns of the edge that moves it, the falling one for run, hold and pfd_rst
set_output_delay -max [expr {$period - 2.0}] -clock clk $outputs_rise
set_output_delay -min 0.0 -clock clk $outputs_rise
set_output_delay -max [expr {$period - 2.0}] -clock clk -clock_fall $outputs_fall
set_output_delay -min 0.0 -clock clk -clock_fall $outputs_fall

# en is an asynchronous clear whose release the synchronizer takes up, so it keeps a bound and no hold check
set_max_delay -ignore_clock_latency 2.0 -from [get_ports en]
set_false_path -hold -from [get_ports en]

# last is sampled against refd on purpose, and its wire is bounded so that the trial threshold moves by less
# than a tenth of a period
set_max_delay -ignore_clock_latency 1.0 -from [get_ports last]
set_false_path -hold -from [get_ports last]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
