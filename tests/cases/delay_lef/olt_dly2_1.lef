# a LEF of olt_dly2_1 that gives its size alone, a test case of the delay page
VERSION 5.8 ;
MACRO olt_dly2_1
  CLASS CORE ;
  SIZE 5.28 BY 3.78 ;
END olt_dly2_1
END LIBRARY
