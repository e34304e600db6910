set period 32.0

# clk
create_clock -name clk -period $period [get_ports clk]

# stop clocks its own capture flop and is not related to clk, and its period only
# serves that flop's own checks. The flop on the falling clk edge resolves it for half
# a period, so no path between the two clocks is timed.
create_clock -name stop -period $period [get_ports stop]
set_clock_groups -asynchronous -group clk -group stop

# Until a stop is captured, every register on clk has its reset value at its input,
# so a release of rst_n near a clk edge changes nothing. Near a stop edge it only
# decides whether that stop counts, as for any asynchronous stop.
set_false_path -from [get_ports rst_n]

# start is clk gated by blocked. blocked must settle at the gate before the next rising
# edge, so that path ends at start with no output delay. The clock's own path to start
# is not a data path and gets no hold check.
set_output_delay -max 0 -clock clk [get_ports start]

# held goes to the analog readout, not to a register, and only has to settle within
# the period that sets it.
set_output_delay -max 0 -clock clk [get_ports held]

# derate at both corners
set_timing_derate -late 1.05
set_timing_derate -early 0.95
