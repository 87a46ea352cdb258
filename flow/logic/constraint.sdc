current_design vga_decoder

# LD loads a code every 10 ns at most: far faster than a gain update, which waits for the
# analog gain to settle
set period 10.0
create_clock -name ld -period $period [get_ports ld]

# 5 % derate at both corners, on cells and nets, clock and data
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# pins
set_input_transition 0.1 [all_inputs]
set_load 0.02 [all_outputs]

# G is stable from 1 ns before LD rises (300 ps of bit skew and 700 ps spare) until 0.5 ns after
set_input_delay -clock ld -max [expr {$period - 1.0}] [get_ports {g[*]}]
set_input_delay -clock ld -min 0.5 [get_ports {g[*]}]

# every unit's bit settles within 2 ns of LD
set_output_delay -clock ld -max [expr {$period - 2.0}] [all_outputs]
set_output_delay -clock ld -min 0 [all_outputs]

# por_n is released by the DVDD detector with no relation to LD, and LD stays low until then.
# Its release is bounded to reach every register within 2 ns, with no hold check.
set_max_delay 2.0 -ignore_clock_latency -from [get_ports por_n]
set_false_path -hold -from [get_ports por_n]
