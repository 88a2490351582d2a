# test_dff_1.lef : outline of a characteriser test cell

VERSION 5.7 ;

MACRO test_dff_1
  CLASS CORE ;
  SIZE 17.28 BY 3.78 ;
END test_dff_1

END LIBRARY
