# ivr_cal: 8 MHz calibration clock. osc (OUT of the analog core) is asynchronous and enters through
# two-flop synchronisers; rst_n is asserted asynchronously and released through a synchroniser; the
# outputs drive the analog core's trim and select gates, which settle for microseconds before they
# matter. Inputs and outputs get 20 % of the period each.
current_design ivr_cal
set period 125.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_input_delay  [expr {0.2 * $period}] -clock clk [get_ports {osc rst_n}]
set_output_delay [expr {0.2 * $period}] -clock clk [all_outputs]
set_input_transition 0.5 [all_inputs]
set_load 0.02 [all_outputs]
# the 5 % derate that the flow bench's timing applies at both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05
