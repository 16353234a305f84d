[cell]
name = "tspcnf"
function = "routing case: whips__tspcpf_1 without forcing devices or switches, its clock-to-Q reference"
kind = "routing case"

[pins]
CLK = { direction = "input", clock = true }
D = { direction = "input" }
Q = { direction = "output", function = "IQ" }

# stages placed left to right, each stage's columns kept together
[layout]
stages = [
  ["XP1", "XP2", "XN1"],
  ["XP3", "XN2", "XN3", "XN11"],
  ["XP8", "XP9", "XN9", "XN10"],
  ["XP4", "XN4", "XN5"],
  ["XP6", "XP7", "XN8"],
  ["XP5", "XN7"],
]
