VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO gec_ring_stage_10
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 5.28 BY 3.78 ;
  SITE CoreSite ;
END gec_ring_stage_10

MACRO gec_ring_stage_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 3.36 BY 3.78;
  SITE CoreSite ;
END gec_ring_stage_1

MACRO gec_puf_bit_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 7.68 BY 3.78 ;
  SITE CoreSite ;
END gec_puf_bit_1

END LIBRARY
