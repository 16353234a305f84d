[cell]
name = "clkgate"
function = "clock gate of an enable latch and an AND, the devices and sizes of the kit's dlclkp_1"
kind = "density case"

[pins]
CLK = { direction = "input" }
EN = { direction = "input" }
GCLK = { direction = "output" }
