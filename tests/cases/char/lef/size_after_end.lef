VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO gec_ring_stage_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SITE CoreSite ;
END gec_ring_stage_1

SITE CoreSite
  CLASS CORE ;
  SIZE 0.48 BY 3.78 ;
END CoreSite

END LIBRARY
