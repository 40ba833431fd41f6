/* the layouts of the kit's files: comments, continuations,
   quoted lists with commas and both values layouts */
library (case_layouts) {
  capacitive_load_unit (1,pf);
  comment : "a, b; c";
  cell (case_cell) {
    statetable ("CLK GATE", "int_GATE") {
      table : "L L : - : L ,\
               H - : - : N ";
    }
    pin (Y) {
      timing () {
        related_pin : "A"; /* a comment after an attribute */
        cell_rise (delay_2x3) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "1, 2, 3", \
            "4, 5, 6" \
          );
        }
        rise_constraint (check_1x3) {
          index_1 ("0.001, 0.01, 0.1");
          values ( \
            "7, 8, 9" \
          );
        }
        fall_constraint (check_1x3) {
          values ("1, 2, 3", "4, 5, 6");
        }
      }
    }
  }
}
