VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO gec_ring_stage_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN gec_ring_stage_1 0 0 ;
  SIZE 2.88 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.13 1.8 2.29 2.3 ;
        RECT 2.08 1.8 2.34 1.96 ;
        RECT 2.105 1.905 2.315 2.195 ;
    END
  END A
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.35 1.8 1.51 2.3 ;
        RECT 1.3 1.8 1.56 1.96 ;
        RECT 1.325 1.905 1.535 2.195 ;
    END
  END EN
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.4155 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.74 2.14 1.9 3.32 ;
        RECT 2.52 0.44 2.68 1.28 ;
        RECT 2.52 1.12 2.68 1.62 ;
        RECT 0.57 1.46 1.12 1.62 ;
        RECT 0.52 1.46 0.78 1.62 ;
        RECT 0.96 1.46 1.51 1.62 ;
        RECT 1.35 1.46 1.9 1.62 ;
        RECT 1.74 1.46 2.29 1.62 ;
        RECT 1.74 1.46 1.9 1.96 ;
        RECT 2.13 1.46 2.68 1.62 ;
        RECT 1.74 1.8 1.9 2.3 ;
        RECT 2.495 0.545 2.705 0.835 ;
    END
  END Y
  PIN TAP
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.8835 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.18 0.44 0.34 1.28 ;
        RECT 0.18 2.14 0.34 3.32 ;
        RECT 0.18 1.12 0.34 1.62 ;
        RECT 0.18 1.46 0.34 1.96 ;
        RECT 0.18 1.8 0.34 2.3 ;
        RECT 0.155 0.885 0.365 1.175 ;
    END
  END TAP
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 2.88 4 ;
        RECT 0.96 2.14 1.12 3.78 ;
        RECT 2.52 2.14 2.68 3.78 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.88 0.22 ;
        RECT 0.96 0 1.12 1.28 ;
    END
  END VSS
END gec_ring_stage_1

END LIBRARY
