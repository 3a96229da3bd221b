# The reference-period step of global routing defines clk again with its
# period alone, which puts the falling edge at 50 ns for every later step.
# Reading the constraints again restores the 25 ns high phase, so paths to
# and from the falling edge (ready, the code and trim latches) are timed
# against the real edge.
read_sdc [file join [file dirname [info script]] constraint.sdc]
set_propagated_clock [all_clocks]
