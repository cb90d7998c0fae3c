# area case: chw_str_1 one site wider than sg13g2_buf_2
VERSION 5.8 ;

MACRO chw_str_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN chw_str_1 0 0 ;
  SIZE 2.88 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
END chw_str_1

END LIBRARY
