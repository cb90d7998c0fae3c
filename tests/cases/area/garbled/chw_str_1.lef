# area case: chw_str_1 cut off inside its MACRO
VERSION 5.8 ;

MACRO chw_str_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN chw_str_1 0 0 ;
  SIZE 2.88 BY 3.78 ;
