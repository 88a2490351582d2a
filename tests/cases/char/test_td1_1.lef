# test_td1_1.lef : outline of a characteriser test cell

VERSION 5.7 ;

MACRO test_td1_1
  CLASS CORE ;
  SIZE 17.28 BY 3.78 ;
END test_td1_1

END LIBRARY
