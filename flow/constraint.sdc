# Sequencer constraints

# Clock from clock_bias
set period 781.25
set half [expr {$period / 2}]

# Phases lose the non-overlap at their falling edges. The bias bench reads
# 6.9 ns at ff_hot to 11.3 ns at ss_cold (clock_bias schematic), here rounded
# up. Both rising edges lag CLK alike, so phi2 rises half a period after phi1.
set gap 12.0

# Create both phases
create_clock -name phi1 -period $period -waveform [list 0 [expr {$half - $gap}]] [get_ports phi1]
create_clock -name phi2 -period $period -waveform [list $half [expr {$period - $gap}]] [get_ports phi2]

# Allow for jitter and the phase drivers' mismatch
set_clock_uncertainty 0.1 [all_clocks]

# Drive inputs from a kit buffer
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# Load each output with 10 fF for a switch driver and its wire
set_load 0.01 [all_outputs]

# Leave the N and CODE pins untimed. They change with no relation to CLK,
# so no input delay describes them. The sequencer takes them through two
# flops on phi1 and accepts a value only when two samples agree.
set_false_path -from [get_ports {n_pin[*] code_pin[*]}]

# Budget the reset release against phi1. The synchronizer in clock_bias
# releases rstb just after CLK rises, about one non-overlap before phi1
# rises, so the release is taken to land 4 to 12 ns ahead of a phi1 edge.
set_input_delay -clock phi1 -max [expr {$period - 4.0}] [get_ports rstb]
set_input_delay -clock phi1 -min [expr {$period - 12.0}] [get_ports rstb]

# Check the release at the phi2 registers against the first phi2 edge
# after it. By default the timer takes the phi2 edge half a period after the
# launching phi1 edge, which comes before the release. The removal check
# stays at that earlier edge.
set_multicycle_path -setup 2 -from [get_ports rstb] -to [get_clocks phi2]

# Settle the phi1 outputs before phi2 rises
set phi1_outputs [get_ports {sel[*] park drive code[*] trk1_late trk2_late share_late}]
set_output_delay -clock phi1 -max $half $phi1_outputs
set_output_delay -clock phi1 -min 0.0 $phi1_outputs

# Settle the DC-loop strobes before phi1 rises
set phi2_outputs [get_ports {trk1 trk2 share share_done}]
set_output_delay -clock phi2 -max $half $phi2_outputs
set_output_delay -clock phi2 -min 0.0 $phi2_outputs

# Derate cells and nets by 5%, as the specification's timing rows ask
set_timing_derate -early 0.95
set_timing_derate -late 1.05
