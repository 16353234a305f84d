[cell]
name = "chain"
function = "two inverters in a chain"
kind = "routing case"

[pins]
A = { direction = "input" }
Z = { direction = "output" }
