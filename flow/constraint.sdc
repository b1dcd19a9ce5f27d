# Gostrel logic timing

set period 20.032
set late_min 1.0
set late_max 3.0

# Clocks
# The delay cell puts the register clock 1 to 3 ns behind MCLK, one delay for every
# register at a corner. Once the tree is built it is timed as two clocks on the one
# port, one at each end, because OpenSTA removes no reconvergence pessimism from a
# source latency range and would charge 2 ns to every path between registers on the
# delayed clock. The tree builder stops on two clocks at one port (CTS-0114), so it
# sees the late end alone.
create_clock -name mclk -period $period [get_ports mclk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    create_clock -name mclk_late_min -period $period [get_ports mclk_late]
    create_clock -name mclk_late_max -period $period -add [get_ports mclk_late]
    set_clock_latency -source $late_min [get_clocks mclk_late_min]

    # Only one end of the delay exists on a chip
    set_clock_groups -physically_exclusive -group mclk_late_min -group mclk_late_max

    set_propagated_clock [all_clocks]
} else {
    create_clock -name mclk_late_max -period $period [get_ports mclk_late]
}
set_clock_latency -source $late_max [get_clocks mclk_late_max]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Drivers
# The delay cell's last inverter (1 um n, 2 um p) drives the register clock and the
# input buffer's output stage (2 um n, 4 um p) drives MCLK.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports mclk_late]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports mclk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {pd coarse[*] fine[*]}]

# Code inputs
# The code source's registers run on MCLK beside the channel. Their clock-to-output,
# clock skew and route take at most a fifth of the cycle and at least 0.5 ns. Against
# the register clock at 3 ns the codes need about 3 ns of hold delay at the fast
# corner, which the flow inserts and which costs about 9 ns at the slow corner.
set codes [get_ports {coarse[*] fine[*]}]
set_input_delay -clock mclk -max 4.0 $codes
set_input_delay -clock mclk -min 0.5 $codes

# Power-down
# PD sets the synchroniser directly and is released on the register clock, so it has
# no timing of its own to the clocks.
set_input_delay -clock mclk 0.0 [get_ports pd]
set_false_path -from [get_ports pd]

# Outputs
# The element lines, chop and the analog controls must settle within the first half
# of the cycle, which leaves the CCCA the second half of the hold. FRAME goes to the
# code source, which samples it on the next MCLK edge, with the same fifth of the
# cycle for the route, skew and setup as the codes.
set analog_outputs [get_ports {coarse_bits[*] fine_bits[*] chop hold reset mute triclk}]
set_output_delay -clock mclk -max 10.0 $analog_outputs
set_output_delay -clock mclk -min 0.0 $analog_outputs
set_output_delay -clock mclk -max 4.0 [get_ports frame]
set_output_delay -clock mclk -min 0.0 [get_ports frame]

# Loads
# The channel's estimated wire loads plus the gates that they reach: an element's
# plate driver, the chopper and hold drivers across the CCCA, the reset switches of the
# CCCA and the filter, the bridge's mute, the triangle's clock buffer.
set_load 0.02 [get_ports {coarse_bits[*] fine_bits[*] frame}]
set_load 0.07 [get_ports {chop hold}]
set_load 0.11 [get_ports reset]
set_load 0.05 [get_ports {mute triclk}]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
