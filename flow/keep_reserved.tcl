# The reserved mode bits [3:2] load nothing yet, and the floorplan step removes dead logic.
# Their flops are kept, as in the transistor-level netlist, to leave room for the trim.
set_dont_touch [get_cells {mode_q[2]* mode_q[3]*}]
