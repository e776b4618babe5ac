# The CLK input buffer is the root of every clock and gets no tree, so the
# flow's buffer removal must leave it in place.
set_dont_touch [get_cells u_clock_input]
