# ----------------------------------------------------------------
# rtl/flow/trim_reg.sdc  clock, port budgets and derate
# ----------------------------------------------------------------
current_design trim_reg

# ---- core clock ----------------------------------------------------
# 50 MHz is taken as the core bus clock that writes the code. The
# register has one gate level, so the bus and not the register sets it.
create_clock -name core_clock -period 20.0 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks core_clock]
set_clock_transition  0.15 [get_clocks core_clock]

# ---- port budgets --------------------------------------------------
set bus_inputs [get_ports {rst_n write code[*]}]
set_input_delay  4.0 -clock core_clock $bus_inputs
set_output_delay 4.0 -clock core_clock [get_ports {trim[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $bus_inputs
set_load 0.02 [get_ports {trim[*]}]

# ---- derate --------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
