[cell]
name = "msflop"
function = "master-slave flop with clock inverters, the devices and sizes of the kit's dfxtp_1"
kind = "density case"

[pins]
CLK = { direction = "input" }
D = { direction = "input" }
Q = { direction = "output" }
