current_design keedac_logic

# CLOCK
set period 50.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

set pad_inputs [get_ports {rst_n speed cal_start}]
set_input_delay -clock clk -max [expr {0.2 * $period}] $pad_inputs
set_input_delay -clock clk -min 0 $pad_inputs

# The comparators decide on the rising edge and settle within 5 ns.
set_input_delay -clock clk -max 5.0 [get_ports {therm[*]}]
set_input_delay -clock clk -min 0 [get_ports {therm[*]}]

# The transistor retiming latches take the DAC word on the falling edge, and the word
# must settle 1 ns before it.
set_output_delay -clock clk -clock_fall -max 1.0 [get_ports {dac[*]}]
set_output_delay -clock clk -clock_fall -min 0 [get_ports {dac[*]}]

set slow_outputs [get_ports {code[*] word[*] cal_busy trim[*] rst_int1 rst_int2 cal_seg cal_count bank_n tune_cap}]
set_output_delay -clock clk -max [expr {0.2 * $period}] $slow_outputs
set_output_delay -clock clk -min 0 $slow_outputs
