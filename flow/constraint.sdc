# Timing constraints of phaseloop_digital, for the flow and for benches/flow.py

# clocks
create_clock -name clk320 -period 3.125 [get_ports clk320]

# vco_clk is timed at the VCO's highest frequency, the limit of the vco_fmax row
set vco_fmax_mhz 650
create_clock -name vco_clk -period [expr {1000.0 / $vco_fmax_mhz}] [get_ports vco_clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.005 [all_outputs]

# Asynchronous inputs. word, load and en come from outside the chip's clocks,
# and rst_n is released at any time. Each input is given the clock that takes
# it, and then keeps only a bound of one period of that clock, with clock
# latency left out, and no hold or removal check. rst_n reaches both domains.
set clk320_period [get_property [get_clocks clk320] period]
set vco_period [get_property [get_clocks vco_clk] period]
set_input_delay 0 -clock clk320 [get_ports {word[*] load rst_n}]
set_input_delay 0 -clock vco_clk [get_ports en]
set_max_delay $clk320_period -ignore_clock_latency \
    -from [get_ports {word[*] load rst_n}] -to [get_clocks clk320]
set_max_delay $vco_period -ignore_clock_latency \
    -from [get_ports {en rst_n}] -to [get_clocks vco_clk]
set_false_path -hold -from [get_ports {word[*] load en rst_n}]

# ref_out and fb carry clock edges to the analog PFD, which compares them with
# each other. Their delays are fixed offsets that the loop takes up, so the
# outputs have no output delay.
