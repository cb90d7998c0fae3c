# area case: chw_str_2 as wide as sg13g2_buf_4
VERSION 5.8 ;

MACRO chw_str_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN chw_str_2 0 0 ;
  SIZE 3.84 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
END chw_str_2

END LIBRARY
