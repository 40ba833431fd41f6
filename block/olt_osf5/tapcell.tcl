# olt_tg3of5_1 and the delay cells have no ties, so olt_tap goes into every row in a checkerboard, 25 um
# apart in a row and offset by 12.5 um in the next, which leaves room for olt_pdly4_1 (22.56 um) between
# two taps; the tap check on the routed DEF judges LU.a and LU.b
cut_rows
tapcell -distance 12.5 -tapcell_master olt_tap
