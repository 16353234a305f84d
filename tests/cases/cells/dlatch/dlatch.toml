[cell]
name = "dlatch"
function = "positive latch with D and clock inverters, the devices and sizes of the kit's dlxtp_1"
kind = "density case"

[pins]
D = { direction = "input" }
G = { direction = "input" }
Q = { direction = "output" }
