[cell]
name = "inv"
function = "inverter at the kit's inv_1 sizes"
kind = "density case"

[pins]
A = { direction = "input" }
Y = { direction = "output" }
