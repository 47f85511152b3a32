VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO gec_ring_stage_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN gec_ring_stage_1 0 0 ;
  SIZE 3.36 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
END gec_ring_stage_1

END LIBRARY
