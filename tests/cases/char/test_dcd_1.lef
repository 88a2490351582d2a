# test_dcd_1.lef : outline of a characteriser test cell

VERSION 5.7 ;

MACRO test_dcd_1
  CLASS CORE ;
  SIZE 10.56 BY 3.78 ;
END test_dcd_1

END LIBRARY
