source /opt/signoff/sdc.tcl

# clocks
create_clock -name ref_clk -period 8.0 [get_ports ref_clk]

# Trim 31 runs the divider at 6.05 GHz at ff_cold, so forced codes can take fb_clk to 378 MHz.
create_clock -name fb_clk -period 2.6 [get_ports fb_clk]

# The gated clock leaves kq_clock_gate's AND gate. Traced as ref_clk through the gate, it would take its late
# latency through the enable register, so it is a combinational clock of its own on the gate's output.
set gate_output [get_pins -of_objects [get_nets clk] -filter "direction == output"]
create_generated_clock -name clk -source [get_ports ref_clk] -master_clock ref_clk -combinational $gate_output

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads. count* and fb_clk leave the TSPC chain's own flop output inverters (1.2/0.6 um) unbuffered, and
# buf_4 stands in for them. The load that they may drive is in konquad design, Ports.
set inputs [get_ports {reg_addr* reg_wdata* reg_we bb_early count* rst_n}]
set codes [get_ports {coarse* fine_t* trim* osc_en bias_en}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [concat $inputs [get_ports {ref_clk fb_clk}]]
set_load 0.02 $codes
set_load 0.01 [get_ports {reg_rdata* lock lol cal_done cal_fail lor}]

# Port budgets count from the gated clock's mean arrival at the registers once the tree is built.
set outside [at_mean_arrival clk]

# the register port is driven and read by registers on the reference
set_input_delay {*}$outside -max 2.0 [get_ports {reg_addr* reg_wdata* reg_we}]
set_input_delay {*}$outside -min 0.2 [get_ports {reg_addr* reg_wdata* reg_we}]
set_output_delay {*}$outside -max 2.0 [get_ports reg_rdata*]
set_output_delay {*}$outside -min 0.0 [get_ports reg_rdata*]

# The detector and the oscillator take the reference from the same buffer as ref_clk, not through this logic's
# tree, so bb_early and the codes count from the ref_clk pin. bb_early leaves the detector's retime flop on the
# falling edge. Near the threshold the flop resolves later the closer fb lies to it. With fb placed down to about
# 1e-22 s from the threshold at tt, ss_hot and ff_cold, bb_early settled up to 2.33 ns after the edge, at ss_hot
# (design notes, The detector's resolution), so its budget is 2.4 ns. The codes must settle within half a cycle of
# the rising edge, so that each acts on the tank for at least half of the cycle that the next decision measures.
set_input_delay -clock ref_clk -clock_fall -max 2.4 [get_ports bb_early]
set_input_delay -clock ref_clk -clock_fall -min 0.1 [get_ports bb_early]
set_output_delay -clock ref_clk -max 4.0 $codes
set_output_delay -clock ref_clk -min 0.0 $codes

# Crossings. Each is bounded by a maximum delay and has no hold check, because its two clocks keep no phase.
# count is the TSPC chain's Johnson state and changes within 20 ps of the reference edge that samples it, so it is
# synchronised. Its bits may differ in delay by less than one count (0.5 ns at 2 GHz), so that a sample is a
# Johnson state next to the true one.
set_input_delay -clock fb_clk 0.0 [get_ports count*]
set_max_delay -ignore_clock_latency 0.5 -from [get_ports count*] -to [get_cells {count_window.count_sync.first*}]
set_false_path -hold -from [get_ports count*] -to [get_cells {count_window.count_sync.first*}]

# the Gray count of the reference, synchronised on fb_clk, may skew by less than one fb_clk cycle
set gray [get_cells {watchdog.gray?0?$* watchdog.gray?1?$*}]
set_max_delay -ignore_clock_latency 2.6 -from $gray -to [get_cells {watchdog.gray_sync.first*}]
set_false_path -hold -from $gray -to [get_cells {watchdog.gray_sync.first*}]

# the count window's toggle on the falling fb_clk edge, synchronised on the gated clock
set_max_delay -ignore_clock_latency 2.6 -from [get_cells {count_window.toggle$*}] \
    -to [get_cells {count_window.toggle_sync.first*}]
set_false_path -hold -from [get_cells {count_window.toggle$*}] -to [get_cells {count_window.toggle_sync.first*}]

# Loss of reference sets and clears flops of the reference domains asynchronously. It falls while the gated clock
# is stopped, and the gate's own enable pair synchronises the opening, which comes at least one and a half
# reference cycles later, so a bound of one cycle is kept.
set_max_delay -ignore_clock_latency 8.0 -from [get_cells {watchdog.lor*}] -to [get_clocks {ref_clk clk}]
set_false_path -hold -from [get_cells {watchdog.lor*}] -to [get_clocks {ref_clk clk}]

# The reset is asynchronous and reaches every domain. It is released while lor holds the gated clock stopped, and
# must reach every register within one reference cycle.
set_input_delay -clock ref_clk 0.0 [get_ports rst_n]
set_max_delay -ignore_clock_latency 8.0 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
