# two gates that the characteriser cannot give arcs: C never changes the output of the first,
# and the output of the second rises with A for B = 0 and falls with A for B = 1

[olt_case_unused_input]
family = "threshold"
function = "A&B"
inputs = ["A", "B", "C"]
output = "Y"
n = 3
T = 2
weights = [1, 1, 1]
fingers = 1
wn = 0.30
wp = 0.60
sense_wn = 0.50
sense_wp = 1.20

[olt_case_not_unate]
family = "threshold"
function = "(A&!B) | (!A&B)"
inputs = ["A", "B"]
output = "Y"
n = 2
T = 1
weights = [1, 1]
fingers = 1
wn = 0.30
wp = 0.60
sense_wn = 0.50
sense_wp = 1.20
