# SAR logic constraints

set clk_period 4.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.05 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load the ports
set inputs [get_ports {rst_n mode cmpp cmpn}]
set outputs [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $inputs
set_load 0.01 $outputs

# Comparator decision
# A 1/2 LSB decision at ss reaches cmpp 3.476 ns after the rising edge of clk (the pad's falling edge
# at 2.0 ns, 1.573 ns of decision, less the 0.097 ns by which clk lags the pad).
set_input_delay -clock clk 3.476 [get_ports {cmpp cmpn}]

# Only a rising cmpp or cmpn decides. The comparator returns to zero after the rising edge, while every
# set latch is closed, and a latch that was set holds itself through its own output. An output that
# falls while a latch is open comes only from a metastable decision, which sets one side either way.
set_false_path -hold -from [get_ports {cmpp cmpn}]
set_false_path -setup -fall_from [get_ports {cmpp cmpn}]

# Each pair of latches locks the other out and each latch holds itself. These paths only keep a latch
# as it is and have no timing requirement.
set latches [all_registers -level_sensitive]
set_false_path -from $latches -to $latches

# Code register
# Bits 7 to 1 are decided at least a clock before the edge that reads them. The LSB is read at its
# latch's data pin, and its own latch output reaches the same gate only after the data pin has risen.
set early_latches [get_cells -regexp {bit[pn]\[[1-7]\].*}]
set early_data [get_cells -regexp {data\[[1-7]\].*}]
set lsb_latches [get_cells -regexp {bit[pn]\[0\].*}]
set lsb_data [get_cells -regexp {data\[0\].*}]
if {[llength $early_latches] != 14 || [llength $early_data] != 7 || [llength $lsb_latches] != 2 || [llength $lsb_data] != 1} {
  error "the decision latches or the code register are not found by name"
}
set_multicycle_path -setup 2 -from $early_latches -to $early_data
set_multicycle_path -hold 1 -from $early_latches -to $early_data
set_false_path -setup -from $lsb_latches -to $lsb_data

# DAC control
# The DAC must settle by 5.2 ns after the rising edge that starts a decision's cycle (the next
# evaluation at 6.064 ns less 0.864 ns for the MSB driver and settling at ss). A latch opens at the
# falling edge and these outputs are captured at the next rising edge, so the 1.2 ns beyond it is a
# negative output delay. The channel's benches raise dacp or dacn 1.4 ns after cmpp or cmpn, the
# d_cosim delay of the assembly, so a decision at 3.476 ns must raise them by 4.876 ns.
set_output_delay -clock clk -max -1.2 [get_ports {dacp[*] dacn[*]}]
set_output_delay -clock clk -max -rise -0.926 [get_ports {dacp[*] dacn[*]}]

# A decision too late for its window lowers the N side once the pointer has moved on. That switch
# must settle before the next evaluation, so it is due 1.2 ns after the rising edge (2.064 ns less the
# 0.864 ns of driver and settling), counted through the clock tree.
set pointer_registers [get_cells -regexp {pointer\[[0-6]\].*}]
if {[llength $pointer_registers] != 7} {
  error "the pointer registers are not found by name"
}
set_max_delay 1.2 -from $pointer_registers -to [get_ports {dacn[*]}]

# Sampler and comparator clock gate
# hold must switch within 1.0 ns of the edge to leave the sampler's drivers about 1 ns before the
# first evaluation. cmp_en must reach the gate in clkgen by 1.5 ns, 0.4 ns ahead of the pad's
# falling edge.
set_output_delay -clock clk -max 3.0 [get_ports hold]
set_output_delay -clock clk -max 2.5 [get_ports cmp_en]

# Receiver register
set_output_delay -clock clk -max 1.0 [get_ports {data[*] valid}]

set_output_delay -clock clk -min 0.0 $outputs

# Reset and mode
# rst_n comes from a register of the chip on the same clock. mode enters a two-flop synchroniser.
set_input_delay -clock clk 1.0 [get_ports {rst_n mode}]
set_false_path -from [get_ports mode]
