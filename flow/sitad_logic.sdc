# SITAD logic constraints (ps, fF)

current_design sitad_logic
set_cmd_units -time ps -capacitance fF

# Reference clock
set period 4000
create_clock -name clk_ref -period $period [get_ports clk_ref]

# Port groups
set tdc_inputs     [get_ports {tdc_q[*]}]
set capture_inputs [get_ports {cnt_q[*] cnt_tg}]
set chip_inputs    [get_ports {rst_n reg_we reg_addr[*] reg_wdata[*] cfg_fast_start cfg_preset_band[*] cfg_preset_fine[*]}]
set thermometer_lines [get_ports {mt[*]}]
set bank_lines     [get_ports {mt[*] lb[*] fine[*]}]
set chip_outputs   [get_ports {div_m[*] lock cal_fail reg_rdata[*] band_code[*] fine_code[*] state[*] tdc_err[*]}]

# Drive and load
set_driving_cell -lib_cell BUFx2_ASAP7_75t_L -pin Y [concat $tdc_inputs $capture_inputs $chip_inputs]
set_load 2 [all_outputs]

# Load the bank lines with their switch gates
# A line reaches one cell in each of the three ring stages. A coarse unit's switch has 52
# fins and a fine unit's 3, at 0.107 fF a fin (a kit INVx1 input, 0.64 fF for 6 fins).
set_load 136 $thermometer_lines
set_load 69 [get_ports {lb[2]}]
set_load 35 [get_ports {lb[1]}]
set_load 19 [get_ports {lb[0]}]
set_load 3 [get_ports {fine[*]}]

# Count the port budgets from clk_ref at the pin
# The TDC start, the retiming clock and the logic all take the buffered reference at this
# pin, so the analog side's edges follow it, not the logic's clock tree.

# TDC word, taken through the PI filter at the next rising edge
# The stop trails the start by at most the line's 16 steps (264 ps at ss, 16.5 ps a step),
# and the word settles 225 ps after the stop at ss. In lock the stop sits at the start, so
# the word changes no earlier than the reference edge.
set_input_delay -clock clk_ref -max 500 $tdc_inputs
set_input_delay -clock clk_ref -min 0 $tdc_inputs

# Divider captures, taken at the next rising edge
# The retiming clock follows the reference by up to one ck2 period, 1053 ps with the ring at
# its slowest band at ss (1.90 GHz), plus the ck2 delay (49 ps) and a flop's delay.
set_input_delay -clock clk_ref -max 1200 $capture_inputs
set_input_delay -clock clk_ref -min 0 $capture_inputs

# Register port and configuration from the chip, a fifth of the period
set_input_delay -clock clk_ref -max 800 $chip_inputs
set_input_delay -clock clk_ref -min 0 $chip_inputs

# Bank lines
# The ring runs on each line's new level as soon as it switches, and the loop counts a whole
# reference period on every code, so every line must settle within a tenth of the period.
set_output_delay -clock clk_ref -max [expr {$period - 400}] $bank_lines
set_output_delay -clock clk_ref -min 0 $bank_lines

# Leave the reset pin and the reset-time codes untimed
# rst_n acts at once when it falls and is released through the logic's own synchroniser, so
# no path from it is timed. While reset is low and before the first load, the bank lines
# follow the preset pins through logic without a clock, so that the ring starts on defined
# codes. The pins are held steady through reset, and every clocked path from them is timed.
set_false_path -from [get_ports rst_n]
set_false_path -from [get_ports {cfg_fast_start cfg_preset_band[*] cfg_preset_fine[*]}] -to $bank_lines

# Leave the first-load flag's path to the bank lines untimed
# The flag rises on the first load, which writes the tie-offs' codes into the line registers,
# so the lines hold their level as the multiplexer turns from the tie-offs to the registers.
set_false_path -from [get_cells {u_pi.seeded*}] -to $bank_lines

# Ratio lines and status to the chip, a fifth of the period
# The divider reloads from div_m at any point of the period, but the lines move only after a
# write of N, which restarts the sequence.
set_output_delay -clock clk_ref -max 800 $chip_outputs
set_output_delay -clock clk_ref -min 0 $chip_outputs

# Derate every cell and net by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05
