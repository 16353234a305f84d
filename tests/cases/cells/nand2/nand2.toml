[cell]
name = "nand2"
function = "two-input NAND at the kit's nand2_1 sizes"
kind = "routing case"

[pins]
A = { direction = "input" }
B = { direction = "input" }
Y = { direction = "output" }
