# olt_tg3of5_1 with the term C&D&E left out of its function, which no longer matches its weights and T

[olt_tg3of5_1]
family = "threshold"
function = "(A&B&C) | (A&B&D) | (A&B&E) | (A&C&D) | (A&C&E) | (A&D&E) | (B&C&D) | (B&C&E) | (B&D&E)"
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
