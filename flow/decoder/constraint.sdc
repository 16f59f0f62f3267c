# Decoder timing constraints

# Ports
set phi1 [get_ports {inputs[6]}]
set reset [get_ports {inputs[5]}]
set decisions [get_ports {inputs[4] inputs[3] inputs[2] inputs[1] inputs[0]}]
set registered [get_ports {outputs[8] outputs[7] outputs[6] outputs[5]}]
set selects [get_ports {outputs[4] outputs[3] outputs[2] outputs[1] outputs[0]}]

# Clocks
# phi1 tracks for 90 ns of the 200 ns period, and the registers load at its rising edge.
create_clock -name phi1 -period 200 -waveform {0 90} $phi1
# Virtual phi2, the hold phase whose switches the selects drive
create_clock -name phi2 -period 200 -waveform {100 190}

# Derate both corners by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load
# Drive each input from a buf_2, the bridge buffer beside the logic.
# The flash latches' edges reach it in 0.22 ns (20% to 80% at ss, -40 C and 1.62 V), the stage's clock pins in 0.5 ns.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X -input_transition_rise 0.22 -input_transition_fall 0.22 $decisions
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X -input_transition_rise 0.5 -input_transition_fall 0.5 [concat $phi1 $reset]
# Load each output with a buf_2 input (1.7 fF) and about 100 um of wire (10 fF).
set_load 0.012 [all_outputs]

# Flash decisions
# The flash decides 3 ns after phi1 falls, and its latches hold until the next strobe at that edge.
# The timer adds only the drive's share that grows with load, so the input bridge's own
# buf_2 delay at the slow corner (0.313 ns, 0.329 ns derated) is added here.
# force_aux is a static test pin, given the flash's timing so that its path is bound too.
set_input_delay -clock phi1 -clock_fall -max 3.329 $decisions
set_input_delay -clock phi1 -clock_fall -min 0.0 $decisions

# Reset
# Release the reset in the hold phase, away from phi1's rising edge.
set_input_delay -clock phi1 -clock_fall -max 10.0 $reset
set_input_delay -clock phi1 -clock_fall -min 0.0 $reset

# Selects
# The clock phases leave the selects the gap from the flash decision at 93 ns to the switch
# drivers' 1 ns before phi2 rises, so they are due at 99 ns. The output bridge's buf_2 takes
# 0.323 ns at the slow corner into two gate inputs of the reference multiplexer and their
# wire (20 fF), 0.339 ns derated, so the logic must finish 1.339 ns before phi2 rises.
# The plan's own share for the decoder and its bridges, 1 ns of that gap, is tracked apart.
set_output_delay -clock phi2 -max 1.339 $selects
# Hold the selects until phi2 falls, 90 ns after it rises.
set_output_delay -clock phi2 -min -90.0 $selects

# Registered code and flag
# The backend's alignment registers take them at phi2's rising edge, half a period on.
set_output_delay -clock phi2 -max 1.0 $registered
set_output_delay -clock phi2 -min 0.0 $registered
