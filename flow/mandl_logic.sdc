# CLOCKS
# clk is clk_logic, the reference divided by four, so at most 100 MHz at the 400 MHz reference.
# hclk is the host clock, also at most 100 MHz. The two meet only through synchronisers.
create_clock -name clk_logic -period 10.0 [get_ports clk]
create_clock -name hclk -period 10.0 [get_ports hclk]
set_clock_groups -asynchronous -group [get_clocks clk_logic] -group [get_clocks hclk]

# DERATE
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# RETIMED DETECTOR, BANK AND DUTY FLOP
# The retime flops launch dec, samp[8:1] and high on clk_logic at the port, ahead of the logic's own
# clock tree, so their clock-to-output is the whole input delay and the tree is a hold hazard that
# the flow must repair. The figures are from the retime bench (bench/retime.sp on the mandl_retime
# schematic, q loaded by a gate input), the fastest and the slowest edge it gives: 67.6 ps for a
# rising q at ff, from its clk_edge and q_edge measures, and 192.4 ps for a falling q at ss, its
# clk_to_q_ps.
set retimed [get_ports {dec samp[*] high}]
set_input_delay -clock clk_logic -min 0.067 $retimed
set_input_delay -clock clk_logic -max 0.193 $retimed
# output inverter of 0.84/0.42 um, weaker than an inv_1
set_input_transition 0.15 $retimed

# REGISTER PORT
# The host launches addr, wdata and we from its own hclk flops and captures rdata on the next
# edge. 3 ns of each period is left to the host for its clock-to-output, wire and setup, and a
# zero minimum puts the host's flop right at the port.
set host_inputs [get_ports {addr[*] wdata[*] we}]
set_input_delay -clock hclk -max 3.0 $host_inputs
set_input_delay -clock hclk -min 0.0 $host_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $host_inputs
set_output_delay -clock hclk -max 3.0 [get_ports {rdata[*]}]
set_output_delay -clock hclk -min 0.0 [get_ports {rdata[*]}]
# wire to the host's bus
set_load 0.010 [get_ports {rdata[*]}]

# DAC CODES
# coarse and unit drive the DAC's switch gates. A code must reach them within 5 ns of its
# clk_logic edge, since vbn and vbp then need the other 5 ns to settle.
set dac_codes [get_ports {coarse[*] unit[*]}]
set_output_delay -clock clk_logic -max 5.0 $dac_codes
set_output_delay -clock clk_logic -min 0.0 $dac_codes
# nfet 0.42/0.15 and pfet 0.42/0.35 lvt gates (2.2 fF) and about 50 um of wire
set_load 0.010 [get_ports {unit[*]}]
# dump switch W 20, 10, 5 and 3 um at L 0.35 um and a minimum inverter, plus the same wire
set_load 0.080 [get_ports {coarse[3]}]
set_load 0.045 [get_ports {coarse[2]}]
set_load 0.027 [get_ports {coarse[1]}]
set_load 0.020 [get_ports {coarse[0]}]

# DUTY CODE
# duty changes asynchronously to the line like the DAC codes, so it gets their budget. The gates of
# mandl_dcc are not sized yet, so each bit is given the load of a unit switch gate and its wire.
set duty_code [get_ports {duty[*]}]
set_output_delay -clock clk_logic -max 5.0 $duty_code
set_output_delay -clock clk_logic -min 0.0 $duty_code
set_load 0.010 $duty_code

# STATUS
# locked, lost, out_of_range and duty_locked are levels that the host takes through its own
# synchronisers, so they only get a budget for the wire to the host.
set status [get_ports {locked lost out_of_range duty_locked}]
set_output_delay -clock clk_logic -max 3.0 $status
set_output_delay -clock clk_logic -min 0.0 $status
set_load 0.010 $status

# ASYNCHRONOUS PINS
# rst_n and en reach only the clear pins of their synchronisers, which release on a clock edge.
# The input delay only marks them as constrained, and the false path then cuts every path from them.
set async_pins [get_ports {rst_n en}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $async_pins
set_input_delay -clock clk_logic 0.0 $async_pins
set_false_path -from $async_pins
