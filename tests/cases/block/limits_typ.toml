kind = "cells"
kit = "ihp-sg13g2"

[[corner]]
name = "typ_1p20V_25C"
process = "tt"
vdd = 1.2
temp = 25

[[spec]]
name = "tg3of5_margin"
figure = "gap_tg3of5.margin_mv"
min = 0
unit = "mV"
about = "sense trip point inside the gap between 2 and 3 inputs high"
