# CLOCKS
# ser8 makes ckw by dividing its 200 MHz clock by two, with each ckw rise on a ck200_tx rise,
# so the two are one synchronous family from time 0. ck200_rx comes from des28 on the
# partner's forwarded clock at the same frequency and an unknown phase.
create_clock -name ck200_tx -period 5.0 [get_ports ck200_tx]
create_clock -name ckw -period 10.0 [get_ports ckw]
create_clock -name ck200_rx -period 5.0 [get_ports ck200_rx]

set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# ser8 buffers ckw and ck200_tx from different divider stages, so 0.2 ns is allowed between
# their edges at its pins on top of each clock's own uncertainty.
set_clock_uncertainty -from [get_clocks ckw] -to [get_clocks ck200_tx] 0.30
set_clock_uncertainty -from [get_clocks ck200_tx] -to [get_clocks ckw] 0.30

# Every flop that ckw reads on the ck200_tx side (the raw word with its valid bit, and the
# buffer's running and flag copies) loads on the mid-period edges alone, half a word period
# from either ckw edge. Their hold check against the ckw edge that falls on a ck200_tx edge
# is false, so it moves back by one ck200_tx period.
set mid_loaded [get_cells {pair.raw* running$* buffer_flag$*}]
set_multicycle_path -hold 1 -start -from $mid_loaded -to [get_clocks ckw]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set data_inputs [lsearch -all -inline -not -regexp [all_inputs] {^(ckw|ck200_tx|ck200_rx)$}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports -quiet $data_inputs]
set_load 0.010 [all_outputs]

# HOST PORTS
# The host is ckw logic beside the lane. Its flops and wires take 2 ns of the word period on
# either side, which leaves 6 ns for the combinational read of reg_rdata from reg_addr.
set host_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we tx_data[*] tx_valid rx_ready}]
set host_outputs [get_ports {reg_rdata[*] tx_ready rx_data[*] rx_valid}]
set_input_delay -clock ckw -max 2.0 $host_inputs
set_input_delay -clock ckw -min 0.1 $host_inputs
set_output_delay -clock ckw -max 2.0 $host_outputs
set_output_delay -clock ckw -min 0.0 $host_outputs

# ANALOG PORTS
# ser8 takes a byte that settles within 2.03 ns of ck200_tx rising at its pin (ser8_setup at
# ss_hot) and holds the old one far past the rise, so txd must settle 1.8 ns after the rise.
set_output_delay -clock ck200_tx -max 3.2 [get_ports {txd[*]}]
set_output_delay -clock ck200_tx -min 0.0 [get_ports {txd[*]}]

# des28 changes rxd 2.43 ns after ck200_rx rises at the earliest and 1.37 ns before the next
# rise at the latest (des28_hold, des28_setup), here with 0.07 ns for the wires.
set_input_delay -clock ck200_rx -max 3.70 [get_ports {rxd[*]}]
set_input_delay -clock ck200_rx -min 2.36 [get_ports {rxd[*]}]

# The codes and enables are levels that the blocks settle on over many words. Half a word
# period only bounds their wires. ser_en is tied high and has no path.
set codes [get_ports {mode1 mode0 drv_z[*] rep_en trim[*] shp[*] os_e[*] os_o[*] fe_en ck_en dly[*]}]
set_output_delay -clock ckw -max 5.0 $codes
set_output_delay -clock ckw -min 0.0 $codes

# lane_seed is a strap tied at the lane's instance, so it never changes while it is clocked.
set_false_path -from [get_ports {lane_seed[*]}]

# RESET
# reset is asynchronous and reaches only the two reset synchronisers, which release it on
# their own clocks. Its delay is bounded and has no hold check.
set_max_delay 5.0 -from [get_ports reset]
set_false_path -hold -from [get_ports reset]

# ELASTIC BUFFER CROSSING
# The write pointer and the clock-activity toggle cross into ck200_tx through two-flop
# synchronisers. Half a period bounds them, so that every bit of the Gray pointer lands in
# the same read and the pointer stays the two or three reads late that the thresholds assume.
set synchronisers [get_pins {buffer.gray_first*/D buffer.toggle_sync.first*/D}]
set_max_delay 2.5 -ignore_clock_latency -from [get_clocks ck200_rx] -to $synchronisers
set_false_path -hold -from [get_clocks ck200_rx] -to $synchronisers

# An entry is read at least two reads after the pointer that covers it is seen, so one
# period bounds its data into byte_out.
set read_flops [get_pins {buffer.byte_out*/D}]
set_max_delay 5.0 -ignore_clock_latency -from [get_clocks ck200_rx] -to $read_flops
set_false_path -hold -from [get_clocks ck200_rx] -to $read_flops

# From ck200_tx to ck200_rx only resets cross: the held pointers into the write side's reset
# synchroniser and the buffer's reset into the toggle, whose release is synchronised by the
# toggle's own synchroniser. One period bounds them, and their removal has no fixed phase.
set rx_resets [get_pins {buffer.rx_reset_sync.*/RESET_B buffer.rx_toggle*/RESET_B}]
set_max_delay 5.0 -ignore_clock_latency -from [get_clocks ck200_tx] -to $rx_resets
set_false_path -hold -from [get_clocks ck200_tx] -to $rx_resets
