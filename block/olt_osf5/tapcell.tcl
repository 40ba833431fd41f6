# olt_tg3of5_1 has no ties, so olt_tap goes into every row in a checkerboard, 20 um apart in a row
# and offset by 10 um in the next; the tap check on the routed DEF judges LU.a and LU.b
cut_rows
tapcell -distance 10 -tapcell_master olt_tap
