[cell]
name = "msflopr"
function = "master-slave flop with an asynchronous reset, the devices and sizes of the kit's dfrtp_1"
kind = "density case"

[pins]
CLK = { direction = "input" }
D = { direction = "input" }
RB = { direction = "input" }
Q = { direction = "output" }
