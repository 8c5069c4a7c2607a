# YANTOR sequencer (yantor_seq): timing constraints for the stock flow and
# for flow/seq/report.tcl.  Units: ns and pF (the kit's Liberty).

current_design yantor_seq

# 40 MHz system clock; 0.25 ns of jitter and skew margin
set clk_period 25.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_input_transition 0.1 [get_ports clk]

# EN enters through the two-flop synchroniser and RST_N asserts
# asynchronously with a synchronised release (design document, "Sequencer"):
# neither has a timed path from the pins
set_false_path -from [get_ports {en rst_n}]
set_input_transition 0.5 [get_ports {en rst_n}]

# PD, MASK and READY go to the analog blocks' power-down inverters, the
# driver's release latch and the READY pin: settled within 20% of a cycle
set_output_delay [expr {0.2 * $clk_period}] -clock clk [get_ports {pd mask ready}]
set_load 0.1 [get_ports {pd mask ready}]

# On-chip variation: 5% on every cell and net delay, late paths slower and
# early paths faster, at each of the flow's corners (slow and fast)
set derate_pct 5
set_timing_derate -late  [expr {1.0 + $derate_pct / 100.0}]
set_timing_derate -early [expr {1.0 - $derate_pct / 100.0}]
