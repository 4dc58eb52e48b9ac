# Setup and hold points searched afresh under a named history of D with resfit's
# bench, each within 2 ps of the written library's bilinear value (the between-grid
# bound). Test: constraint::second_sim::listed_histories_lie_within_two_picoseconds_of_the_written_library.
#
# The flip-flop has captured the old level and D has not moved since: the start
# sequence's capture of the high level, the clock idle again, D quiet 2 ns from the
# reopen, then the falling D edge.

[[point]]
cell = "sg13g2_dfrbp_1"
corner = "typ"
role = "setup"
edge = "fall"
history = "2ns still"
data_slew = 0.0186
clock_slew = 0.0186

[[point]]
cell = "sg13g2_dfrbp_1"
corner = "typ"
role = "setup"
edge = "fall"
history = "2ns still"
data_slew = 1.4
clock_slew = 0.7
