# a corner whose name gives no Liberty file of the kit
kind = "cells"
kit = "ihp-sg13g2"

[[corner]]
name = "nokit_1p20V_25C"
process = "tt"
vdd = 1.2
temp = 25
