# Times in ps, capacitances in fF.

# CLOCKS
create_clock -name clk_2g -period 500 [get_ports clk_2g]

# The clock tree builder fails on a generated clock defined on a divider's own output, so the word
# clock is defined on the buffer after it until the tree is built. From then on it starts at the
# register, so that the divider's delay is timed at each corner. Defined after the buffer, it
# would carry the slow corner's divider delay into the fast corner too.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  create_generated_clock -name clk_word -source [get_ports clk_2g] -divide_by 4 -invert \
    [get_pins {gearbox.word_clock$_DFF_PN0_/QN}]
} else {
  create_generated_clock -name clk_word -source [get_ports clk_2g] -divide_by 4 \
    [get_pins gearbox.word_clock_buffer.buffer/Y]
}

# clk_2g comes from the data interpolator through rx_div, whose jitter is a few ps
set_clock_uncertainty -setup 10 [all_clocks]
set_clock_uncertainty -hold 5 [all_clocks]

# DERATES
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 2 [all_outputs]

# DEMUX WORDS
# The demux launches dout, eout and mout on the fall of clk_2g. The window is its smallest and
# largest fall-to-output delay, simulated at ff and ss by the demux bench.
set demux_ports [get_ports {dout[*] eout[*] mout[*]}]
set_input_delay -clock clk_2g -clock_fall -min 18.5 $demux_ports
set_input_delay -clock clk_2g -clock_fall -max 49 $demux_ports

# REGISTER PORT AND WORDS
# The host runs on clk_word as it leaves our port. Its flip-flops and wires take up to 40 % of
# the 2 ns word period on either side, and hold their outputs at least 50 ps past the edge.
set host_inputs [get_ports {reg_write reg_addr[*] reg_wdata[*]}]
set host_outputs [get_ports {reg_rdata[*] word[*] ready}]
set_input_delay -clock clk_word -reference_pin [get_ports clk_word] -max 800 $host_inputs
set_input_delay -clock clk_word -reference_pin [get_ports clk_word] -min 50 $host_inputs
set_output_delay -clock clk_word -reference_pin [get_ports clk_word] -max 800 $host_outputs
set_output_delay -clock clk_word -reference_pin [get_ports clk_word] -min 0 $host_outputs

# STATIC CODES
# The analog blocks hold these codes and have no clock. The link model applies a new code from
# the next clk_2g edge, so each must reach its pin within 500 ps of its register's clock edge.
set static_codes [get_ports {ctle_code[*] h2_code[*] thr_* fe_trim[*] cal_en cal_sign mon_edge sel_force[*]}]
set_max_delay 500 -ignore_clock_latency -to $static_codes

# INTERPOLATOR CODES
# rx_pi takes its Gray code through two flip-flops on its own divided clock, whose phase moves
# against clk_2g, so no edge of ours captures it. One bit moves per update, so only the delay from
# the register's clock pin is bounded, to half a clk_2g period.
set_max_delay 250 -ignore_clock_latency -to [get_ports {pi_data[*] pi_edge[*] pi_mon[*]}]

# RESET
# rst_n clears the synchronisers asynchronously and is released through two flip-flops in each
# domain, so no clock edge bounds it.
set_false_path -from [get_ports rst_n]
