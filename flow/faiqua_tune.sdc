current_design faiqua_tune

# REFERENCE CLOCK
set period 50.0
create_clock -name refclk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks refclk]

# PORT BUDGETS
# start, rst_n, pd and code_init are asynchronous or static and get a fifth of the period.
set io_delay [expr {0.2 * $period}]
set_input_delay $io_delay -clock refclk [delete_from_list [all_inputs] [get_ports {clk cmp cmp_fall}]]

# COMPARATOR
# cmp changes after every rising edge of clk, measured from clk by benches/cmp_delay.sp on
# the extracted comparator: 0.50 ns at ff, 1.95 V, -40 C with a 1 V input, and 2.99 ns at
# ss, 1.60 V, 85 C with 0.2 mV (5.06 ns at -40 C). A smaller input can take longer still,
# which the synchroniser on cmp absorbs. The minimum stays at the schematic's 0.29 ns less
# a margin, below the drawn cell's.
set_input_delay -min 0.25 -clock refclk [get_ports cmp]
set_input_delay -max 6.0 -clock refclk [get_ports cmp]
# cmp_fall comes from the same comparator clocked through one kit inverter, so it
# changes after every falling edge with the same budget, and is sampled on the
# falling edge.
set_input_delay -min 0.25 -clock refclk -clock_fall [get_ports cmp_fall]
set_input_delay -max 6.0 -clock refclk -clock_fall [get_ports cmp_fall]
set_output_delay $io_delay -clock refclk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [delete_from_list [all_inputs] [get_ports clk]]
set_load 0.02 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
