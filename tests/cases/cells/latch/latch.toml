[cell]
name = "latch"
function = "transmission-gate latch with a clocked keeper"
kind = "routing case"

[pins]
D = { direction = "input" }
P = { direction = "input" }
Q = { direction = "output" }
