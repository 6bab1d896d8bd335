current_design nctl

# fb: the divider's output, 32 MHz at lock
create_clock -name fb -period 31.25 [get_ports fb]
set_clock_uncertainty 0.1 [get_clocks fb]

# 5% derate, clock and data paths alike
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The N pins and rst_n are asynchronous to fb. The pins enter a synchronizer, and every register
# but the first synchronizer stage resets to the value its input holds at release.
set_false_path -from [get_ports {n[*] rst_n}]

# p feeds the divider chain and n_err the SoC. Both must settle early in the fb period, before the
# chain samples p for the next count, so a third of a period is allowed.
set_output_delay -clock fb -max 20.8 [get_ports {p[*] n_err}]
set_output_delay -clock fb -min 0 [get_ports {p[*] n_err}]
set_load 0.01 [get_ports {p[*] n_err}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {fb n[*] rst_n}]
