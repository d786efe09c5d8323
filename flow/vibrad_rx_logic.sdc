# Times in ps, loads in fF.
set clk_period 500
set phase_step 125

# CAPTURE CLOCKS
# One source, cap[k] lagging cap[0] by k phase steps, so the four clocks stay related.
foreach k {0 1 2 3} {
  set rise [expr {$k * $phase_step}]
  create_clock -name cap$k -period $clk_period \
    -waveform [list $rise [expr {$rise + $clk_period / 2}]] [get_ports "cap\[$k\]"]
}

# WORD CLOCK
# The clock is generated on the gate behind the divider's flop, found as the driver of the word_clk
# net in the synthesised netlist. The tree builder crashes on a clock generated at a flop's output.
set word_clk_driver [get_pins -of_objects [get_nets word_clk] -filter "direction == output"]
create_generated_clock -name word_clk -source [get_ports {cap[0]}] -divide_by 4 $word_clk_driver

# SUB-ADC INPUTS
foreach k {0 1 2 3} {
  set_input_delay -clock cap$k -max 275 [get_ports "adc$k\[*\]"]
  set_input_delay -clock cap$k -min 125 [get_ports "adc$k\[*\]"]
}

# APB AND OUTPUTS
# A quarter of the word period on each side, because prdata is decoded from paddr in the same cycle.
set word_period [expr {4 * $clk_period}]
set apb_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set word_outputs [get_ports {data[*] fs_code[*] locked fail prdata[*] pready pslverr}]
set_input_delay -clock word_clk -max [expr {$word_period / 4}] $apb_inputs
set_input_delay -clock word_clk -min 0 $apb_inputs
set_output_delay -clock word_clk -max [expr {$word_period / 4}] $word_outputs
set_output_delay -clock word_clk -min 0 $word_outputs

# CROSSING
# The hold registers load 1000 - 125k ps before the word_clk edge that takes them and next
# load 1000 + 125k ps after it. By default the timer pairs that edge with the cap[k] edge just
# before it, so setup moves one cap period earlier and hold three cap periods later.
foreach k {0 1 2 3} {
  set_multicycle_path -setup -start 2 -from [get_clocks cap$k] -to [get_clocks word_clk]
  set_multicycle_path -hold -start 3 -from [get_clocks cap$k] -to [get_clocks word_clk]
}

# RESET
# rst_n is asynchronous and released through synchronisers, so its paths keep a bound and no hold.
set_max_delay -ignore_clock_latency $clk_period -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# DRIVE AND LOAD
set_driving_cell -lib_cell [lindex [get_lib_cells */BUFx2_ASAP7_75t_*] 0] -pin Y [all_inputs]
set_load 2 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
