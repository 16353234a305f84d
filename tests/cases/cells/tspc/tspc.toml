[cell]
name = "tspc"
function = "routing case shaped like a TSPC flop with keepers and forcing devices"
kind = "routing case"

[pins]
CLK = { direction = "input" }
D = { direction = "input" }
SLP = { direction = "input" }
Q = { direction = "output" }
VDDV = { direction = "inout" }
VSSV = { direction = "inout" }
