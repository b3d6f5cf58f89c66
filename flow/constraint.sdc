current_design ribflo_seq

# CLOCK
# The VCO stays below 8 MHz, and an earlier ring started near 14 MHz. A 20 ns period
# covers either with a wide margin.
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]

# PORTS
# rst_n comes from the bias block with no relation to clk. Its release reaches the count
# only through the two-stage synchroniser, so recovery and removal are not timed.
set_false_path -from [get_ports rst_n]
set_output_delay [expr {0.2 * $clk_period}] -clock clk [get_ports ready]
set_load 0.01 [get_ports ready]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
