# the typical corner with a process that has no MOS corner section in the kit
kind = "cells"
kit = "ihp-sg13g2"

[[corner]]
name = "typ_1p20V_25C"
process = "nokit"
vdd = 1.2
temp = 25
