# olt_tg3of5_1 with an input named after the threshold family's wired node W

[olt_tg3of5_1]
family = "threshold"
function = "(A&B&W) | (A&B&D) | (A&B&E) | (A&W&D) | (A&W&E) | (A&D&E) | (B&W&D) | (B&W&E) | (B&D&E) | (W&D&E)"
inputs = ["A", "B", "W", "D", "E"]
output = "Y"
n = 5
T = 3
weights = [1, 1, 1, 1, 1]
fingers = 1
wn = 0.30
wp = 0.60
sense_wn = 0.50
sense_wp = 1.20

[olt_tap]
family = "tap"
sites = 2

[olt_fill]
family = "fill"
sites = 1
