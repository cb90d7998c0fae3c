# line.def: the central block's line, its three cells, rows and two track grids
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN chw_line ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 251520 49140 ) ;

ROW ROW_0 CoreSite 17760 18900 N DO 450 BY 1 STEP 480 0 ;
ROW ROW_1 CoreSite 17760 22680 FS DO 450 BY 1 STEP 480 0 ;
ROW ROW_2 CoreSite 17760 26460 N DO 450 BY 1 STEP 480 0 ;

TRACKS X 480 DO 523 STEP 480 LAYER Metal2 ;
TRACKS Y 180 DO 102 STEP 480 LAYER Metal2 ;
TRACKS X 120 DO 599 STEP 420 LAYER Metal1 ;
TRACKS Y 420 DO 116 STEP 420 LAYER Metal1 ;

COMPONENTS 3 ;
- u_drv sg13g2_inv_4 + FIXED ( 18240 22680 ) FS ;
- u_str1 chw_str_1 + FIXED ( 112800 22680 ) FS ;
- u_rcv sg13g2_inv_1 + FIXED ( 224640 22680 ) FS ;
END COMPONENTS

NETS 1 ;
- line ( u_drv Y ) ( u_str1 A ) ( u_rcv A )
  + ROUTED Metal3 ( 20160 23520 ) ( 225120 * )
  NEW Metal2 ( 225120 23520 ) ( * 24780 )
  NEW Metal2 ( 117120 23520 ) ( * 24780 )
  NEW Metal1 ( 20160 23520 ) Via1_YY
  NEW Metal2 ( 20160 23520 ) Via2_YX
  NEW Metal2 ( 225120 23520 ) Via2_YX
  NEW Metal1 ( 225120 24780 ) Via1_XY
  NEW Metal2 ( 117120 23520 ) Via2_YX
  NEW Metal1 ( 117120 24780 ) Via1_XY ;
END NETS

END DESIGN
