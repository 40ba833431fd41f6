# a row whose name holds a slash, which is no file name of its own

["olt/tg3of5_1"]
family = "threshold"
function = "A | B"
inputs = ["A", "B", "C", "D", "E"]
output = "Y"
n = 5
T = 3
weights = [1, 1, 1, 1, 1]
fingers = 1
wn = 0.30
wp = 0.565
sense_wn = 0.50
sense_wp = 0.77
