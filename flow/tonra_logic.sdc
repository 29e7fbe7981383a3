# times in ps, capacitances in fF

# clocks
# fbc is timed at the fastest divider output while the modulator is clocked: the fastest
# unlocked band divided by 8 reaches 709 MHz at ff, rounded up to 750 MHz. Its high time
# is half oscillator half periods (8 at least), so it never falls earlier than mid-period.
create_clock -name refclk -period 2000 [get_ports refclk]
create_clock -name fbc -period 1333 -waveform {0 666.5} [get_ports fbc]

# 5 % on every cell and net delay, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
# Every output sees a between-block wire of 1 fF, as in the analog top, and one or two
# gates of the block it drives.
set data_inputs [get_ports {rst_n count[*] qp rb[*] reg_write reg_addr[*] reg_wdata[*]}]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [get_ports {refclk fbc}]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y $data_inputs
set_load 2 [all_outputs]

# static controls of the analog top
# The blocks act on these levels, and the sequencer waits at least 8 reference cycles
# after a change before it counts, except for cnt_en, whose window length only needs
# both edges on one path. A quarter period is left for the analog top's wires.
set static_controls [get_ports {en bt[*] coarse[*] gain[*] psel[*] pre track_hold cnt_en}]
set_output_delay -clock refclk -max 500 $static_controls
set_output_delay -clock refclk -min 0 $static_controls

# register bus, synchronous to refclk
# The host launches on the rising edge and captures reg_rdata on the next one. Each side
# keeps 800 ps, which leaves 400 ps for the read multiplexer.
set bus_inputs [get_ports {reg_write reg_addr[*] reg_wdata[*]}]
set_input_delay -clock refclk -max 800 $bus_inputs
set_input_delay -clock refclk -min 0 $bus_inputs
set_output_delay -clock refclk -max 800 [get_ports {reg_rdata[*]}]
set_output_delay -clock refclk -min 0 [get_ports {reg_rdata[*]}]

# modulus and weights, taken at the end of the fbc high time
# The divider takes mod at the end of its high time, two inverters ahead of fbc at this
# port, and WREG loads the weights on the falling fbc edge. 100 ps covers that lead, the
# wire and either circuit's setup. half is decoded from the configuration copy alone.
set fbc_outputs [get_ports {mod[*] half[*] weight[*]}]
set_output_delay -clock fbc -clock_fall -max 100 $fbc_outputs
set_output_delay -clock fbc -clock_fall -min 0 $fbc_outputs

# counter value, with its prescaler bit and the ckb bits
# fcnt's ripple settles 2 ns after cnt_en falls and holds for 18 ns more. cnt_en leaves
# within 1500 ps of its edge (the static budget above), so the count is valid 3500 ps
# after that edge, and the sequencer takes it on the third edge after it.
set counter_inputs [get_ports {count[*] qp rb[*]}]
set_input_delay -clock refclk -max 3500 $counter_inputs
set_input_delay -clock refclk -min 0 $counter_inputs
set_multicycle_path -setup 3 -from $counter_inputs
# the count is still at every edge that hold would check
set_false_path -hold -from $counter_inputs

# asynchronous reset
# rst_n clears only the two reset synchronisers, and each releases into a stage that
# still holds its reset value, so the release needs no timing.
set_input_delay -clock refclk 0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# crossings
# The configuration copy changes only while the modulator is held, and the hold request
# stays high for 8 refclk cycles after it, so every fbc flop and fbc-timed port sees a
# settled word.
set copy [get_cells {registers.modulator_nint* registers.modulator_alpha* registers.modulator_pi_en*}]
set_false_path -from $copy -to [get_clocks fbc]

# the hold request enters fbc through a two-flop synchroniser
set_false_path -to [get_pins {feedback_monitor.hold_synchronizer.first*/D}]

# the reference Gray count changes one bit an edge, through a two-flop synchroniser
set_false_path -to [get_pins {feedback_monitor.gray_synchronizer.first*/D}]

# refclk is sampled as data by the phase test, which needs a steady sample, not a margin
set_false_path -to [get_pins {feedback_monitor.phase_first*/D}]

# the outage toggle and the phase sample enter refclk through a two-flop synchroniser
set_false_path -to [get_pins {feedback_to_reference.first*/D}]

# the watchdog's flag presets the loop while refclk is missing, with no refclk edge to
# time it against
set_false_path -from [get_cells {feedback_monitor.reference_missing*}] -to [get_ports pre]
