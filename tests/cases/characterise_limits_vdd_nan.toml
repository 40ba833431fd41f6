# the typical corner with a supply voltage that is not a number
kind = "cells"
kit = "ihp-sg13g2"

[[corner]]
name = "typ_1p20V_25C"
process = "tt"
vdd = nan
temp = 25
