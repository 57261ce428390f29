current_design readout

# CLOCK
set clk_period 50.0
create_clock -name clk -period $clk_period [get_ports clk]

# ON-CHIP VARIATION
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# RESET
# rst_n clears the reset synchroniser at once and is released through its two flops.
set_input_delay 0 -clock clk [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# CROSSINGS
# req, tmo, en and the mode pins change with no relation to clk and each passes two flops. The
# paths into the D pins of the first flops are crossings, so they are cut here and nowhere else.
set async_inputs [get_ports {req[*] tmo en cnt_en tmo_en hold n_sel[*] tmo_sel[*]}]
set first_stages [get_pins {req_meta*/D tmo_meta*/D en_meta*/D mode_meta*/D}]
if {[llength $first_stages] != 17} {
  error "expected 17 synchroniser first stages, found [llength $first_stages]"
}
set_input_delay 0 -clock clk $async_inputs
set_false_path -from $async_inputs -to $first_stages

# OUTPUTS
# The event outputs go to a receiver on clk. rst, tstart and bias_en drive the analog line, which
# has no clock, and get the same budget so that their delay stays bounded.
set_output_delay [expr {0.2 * $clk_period}] -clock clk [all_outputs]
set_load 0.01 [all_outputs]
