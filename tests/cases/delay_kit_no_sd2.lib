/* a kit Liberty with the first and third delay gates and the buffer, and without sg13g2_dlygate4sd2_1 */
library (case_typ) {
  time_unit : "1ns";
  cell (sg13g2_dlygate4sd1_1) {
    area : 14.5152;
    pin (A) {
      direction : "input";
    }
    pin (X) {
      direction : "output";
      function : "A";
    }
  }
  cell (sg13g2_dlygate4sd3_1) {
    area : 16.3296;
    pin (A) {
      direction : "input";
    }
    pin (X) {
      direction : "output";
      function : "A";
    }
  }
  cell (sg13g2_buf_1) {
    area : 7.2576;
    pin (A) {
      direction : "input";
    }
    pin (X) {
      direction : "output";
      function : "A";
    }
  }
}
