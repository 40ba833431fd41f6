# a LEF of olt_pdly4_1 that gives its size alone, a test case of the delay page
VERSION 5.8 ;
MACRO olt_pdly4_1
  CLASS CORE ;
  SIZE 12.00 BY 3.78 ;
END olt_pdly4_1
END LIBRARY
