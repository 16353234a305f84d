# Pins of the zpipe test block: the inputs on the left edge and the outputs on the right, as
# the pipeline runs; the pin placer picks the places along each edge
set_io_pin_constraint -pin_names {CLK EN SLP SLP_B D[0] D[1] D[2] D[3] D[4]} -region left:*
set_io_pin_constraint -pin_names {OUT[0] OUT[1] OUT[2] OUT[3] OUT[4]} -region right:*
