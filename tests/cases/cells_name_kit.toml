# a row named as a cell of the kit's own library, so that a block could not tell the two apart

[sg13g2_fill_1]
family = "fill"
sites = 1
