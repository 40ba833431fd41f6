# a (5/5) threshold gate at the widths of olt_tg3of5_1, for the DC levels report at T = 5

[olt_tg5of5_1]
family = "threshold"
function = "A & B & C & D & E"
inputs = ["A", "B", "C", "D", "E"]
output = "Y"
n = 5
T = 5
weights = [1, 1, 1, 1, 1]
fingers = 1
wn = 0.30
wp = 0.60
sense_wn = 0.50
sense_wp = 1.20
