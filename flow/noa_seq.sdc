# Sequencer constraints

current_design noa_seq

# Clock the bench's 1 MHz CLK
set clk_period 1000
create_clock -name CLK -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# Drive inputs from a buffer and load outputs with the isolation gates
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Derate cells and nets by 5 %, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Budget the outputs at a fifth of the period
set_output_delay -clock CLK -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay -clock CLK -min 0 [all_outputs]

# Bound the asynchronous PD, GAIN and reset
set_input_delay -clock CLK 0 [get_ports {pd gain rst_n}]

# Hold PD and the reset to 10 ns from the port, without clock latency
# Keep a bound on both, because PD enters a two-register synchroniser, and the first edge after the reset's release loads every other register with its reset value.
set_max_delay 10 -ignore_clock_latency -from [get_ports {pd rst_n}]

# Hold GAIN to 10 ns into its synchroniser
# Bound only the register inputs, because a bound to the port ready would take in its 200 ns output delay. GAIN to READY stays timed against CLK like every output.
set_max_delay 10 -ignore_clock_latency -from [get_ports gain] -to [all_registers -data_pins]

# Leave PD, GAIN and the reset without a hold check, because none keeps a phase to CLK
set_false_path -hold -from [get_ports {pd gain rst_n}]
