# Qualifier constraints, as the qualifier sits in the macro

current_design qualifier

# Clock
# The tank runs at up to 1.051 GHz at fast_cold, so ckdiv reaches 263 MHz (3.806 ns).
# We time 3.5 ns, 8% faster, to leave room for tank spread beyond the simulated corners.
create_clock -name ckdiv -period 3.5 [get_ports ckdiv]
set_clock_uncertainty -setup 0.1 [get_clocks ckdiv]
set_clock_uncertainty -hold 0.05 [get_clocks ckdiv]

# Derate
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# Drivers in the macro
set_driving_cell -lib_cell sg13g2_dfrbp_2 -from_pin CLK -pin Q [get_ports ckdiv]
set_driving_cell -lib_cell sg13g2_inv_2 -pin Y [get_ports en]
set_driving_cell -lib_cell sg13g2_nand2_1 -pin Y [get_ports det]

# Loads in the macro
# Each output drives one sg13g2_buf_1 (2.4 fF at the fast corner) over about 5 fF of wire.
set_load 0.0075 [get_ports {clk_en ready}]

# det
# det comes from the detector's latch with no phase relation to ckdiv and feeds only the
# first synchroniser stage. Its setup check is replaced by a 1 ns bound on that path, which
# keeps the stage next to its port. Hold is dropped because the second stage resolves either outcome.
set_input_delay 0 -clock ckdiv [get_ports det]
set_max_delay 1.0 -ignore_clock_latency -from [get_ports det]
set_false_path -hold -from [get_ports det]

# en
# en low clears every flop at once, so assertion needs no timing. The release is bounded
# rather than timed against ckdiv, because EN comes from the MCU's own clock. The same EN
# release frees the divide-by-4, whose first ckdiv rise takes two tank edges, no sooner than
# one tank period (0.95 ns at fast_cold). A 0.75 ns bound, recovery included, lets every
# flop leave reset before that edge. Every flop also holds its reset value at its D input
# at release (det is still low), so even a late release could not set a wrong state.
# Removal is dropped with the hold check for the same reason.
set_input_delay 0 -clock ckdiv [get_ports en]
set_max_delay 0.75 -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]

# clk_en and ready
# clk_en passes a sg13g2_buf_1 into the clock-gate latch, which is open while ckdiv is low
# and closes on its rising edge. The setup budget is that buffer and the latch's setup at
# the slow corner (0.5 ns). For hold, clk_en must not move until the latch's hold time
# (0.15 ns) has passed, and the buffer's own delay is left as margin. ready is the same
# register and goes to the MCU through its own buffer, so it takes the same budget.
set_output_delay -max 0.5 -clock ckdiv [get_ports {clk_en ready}]
set_output_delay -min -0.15 -clock ckdiv [get_ports {clk_en ready}]
