VERSION 5.7 ;
MACRO newt_case_1
  CLASS CORE ;
  SIZE 0.960 BY 3.780 ;
END newt_case_1
END LIBRARY
