# Tokap calibration logic constraints

current_design tokap_cal

# Clock from the kit's clock-gate cell
create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__dlclkp_1 -pin GCLK [get_ports clk]

# Ports to the analog blocks through the kit's buffers
set comparators [get_ports {cmp cmpx}]
set controls [get_ports {en rst_n}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [concat $comparators $controls]
set_load 0.005 [all_outputs]

# The comparators decide within half a period of the strobe that this logic
# launches, and their outputs cannot move before that strobe's own edge.
set_input_delay -clock clk -max 50 $comparators
set_input_delay -clock clk -min 1 $comparators

# Outputs set switches and trim bits through the kit's buffers
set_output_delay -clock clk -max 20 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# en and rst_n clear every register asynchronously. Their release needs no
# removal check, because every register but the synchroniser's first stage
# holds its cleared value at its D input until the synchroniser's output rises,
# but it must reach every register within a period, before that output can rise.
set_input_delay -clock clk 0 $controls
set_max_delay 100 -ignore_clock_latency -from $controls
set_false_path -hold -from $controls

# Derate early and late paths
set_timing_derate -early 0.95
set_timing_derate -late 1.05
