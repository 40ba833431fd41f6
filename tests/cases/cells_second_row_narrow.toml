# a good first row, then a second gate whose wn is under Act.a

[olt_tg3of5_1]
family = "threshold"
function = "(A&B&C) | (A&B&D) | (A&B&E) | (A&C&D) | (A&C&E) | (A&D&E) | (B&C&D) | (B&C&E) | (B&D&E) | (C&D&E)"
inputs = ["A", "B", "C", "D", "E"]
output = "Y"
n = 5
T = 3
weights = [1, 1, 1, 1, 1]
fingers = 1
wn = 0.30
wp = 0.60
sense_wn = 0.50
sense_wp = 1.20

[olt_tg3of5_2]
family = "threshold"
function = "(A&B&C) | (A&B&D) | (A&B&E) | (A&C&D) | (A&C&E) | (A&D&E) | (B&C&D) | (B&C&E) | (B&D&E) | (C&D&E)"
inputs = ["A", "B", "C", "D", "E"]
output = "Y"
n = 5
T = 3
weights = [1, 1, 1, 1, 1]
fingers = 1
wn = 0.10
wp = 0.60
sense_wn = 0.50
sense_wp = 1.20

[olt_tap]
family = "tap"
sites = 2

[olt_fill]
family = "fill"
sites = 1
