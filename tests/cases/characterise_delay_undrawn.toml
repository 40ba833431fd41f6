# a delay row that is sized but not drawn yet, for oltap characterise named on the command line

[olt_dly2_1]
family = "delay"
drawn = false
function = "A"
inputs = ["A"]
output = "X"
units = 2
stack_n = 4
stack_wn = 0.30
stack_p = 4
stack_wp = 0.45
unit_wn = 0.30
unit_wp = 0.50
output_wn = 0.74
output_wp = 1.11
