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
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.48 1.8 0.94 1.96 ;
        RECT 0.78 1.8 1.24 1.96 ;
        RECT 1.03 1.8 1.29 1.96 ;
        RECT 0.64 1.8 0.78 1.96 ;
        RECT 0.94 1.8 1.03 1.96 ;
        RECT 0.94 1.8 1.08 1.96 ;
        RECT 0.415 1.945 1.305 2.155 ;
    END
  END A
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.48 1.12 0.64 1.62 ;
        RECT 0.43 1.46 0.69 1.62 ;
        RECT 0.415 1.265 1.305 1.475 ;
    END
  END EN
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.4692 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.815 0.44 1.975 0.94 ;
        RECT 1.815 0.78 1.975 1.28 ;
        RECT 1.815 1.12 1.975 1.62 ;
        RECT 1.815 1.46 2.485 1.62 ;
        RECT 1.75 1.435 2.04 1.645 ;
        RECT 2.325 1.46 2.785 1.62 ;
        RECT 2.575 1.46 2.835 1.62 ;
        RECT 0.78 2.48 0.94 2.98 ;
        RECT 0.715 2.455 1.005 2.665 ;
        RECT 0.78 2.82 0.94 3.32 ;
        RECT 0.78 2.665 0.94 2.82 ;
        RECT 1.815 1.28 1.975 1.435 ;
        RECT 2.485 1.46 2.575 1.62 ;
        RECT 2.485 1.46 2.625 1.62 ;
        RECT 1.015 0.585 2.04 0.795 ;
    END
  END Y
  PIN TAP
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.8835 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.325 1.8 2.785 1.96 ;
        RECT 2.55 1.945 2.625 1.96 ;
        RECT 2.485 1.8 2.625 1.96 ;
        RECT 1.75 1.945 2.55 2.155 ;
    END
  END TAP
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 3.36 4 ;
        RECT 0.18 2.48 0.34 2.98 ;
        RECT 1.815 2.48 1.975 2.98 ;
        RECT 0.18 2.82 0.34 3.32 ;
        RECT 1.815 2.82 1.975 3.32 ;
        RECT 0.18 3.24 0.34 3.78 ;
        RECT 1.815 3.24 1.975 3.78 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.36 0.22 ;
        RECT 0.18 0.44 0.34 0.94 ;
        RECT 2.325 0.44 2.485 0.94 ;
        RECT 2.325 0.78 2.485 1.28 ;
        RECT 0.18 0 0.34 0.52 ;
        RECT 2.325 0 2.485 0.52 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 3.015 0.44 3.175 0.94 ;
      RECT 3.015 0.78 3.175 1.28 ;
      RECT 3.015 1.12 3.175 1.62 ;
      RECT 3.015 1.46 3.175 1.96 ;
      RECT 2.625 1.8 3.175 1.96 ;
      RECT 3.015 1.8 3.175 2.3 ;
      RECT 3.015 2.14 3.175 2.64 ;
      RECT 3.015 2.48 3.175 2.98 ;
      RECT 3.015 2.82 3.175 3.32 ;
    LAYER Via1 ;
      RECT 1.8 1.445 1.99 1.635 ;
      RECT 0.765 2.465 0.955 2.655 ;
    LAYER Metal2 ;
      RECT 1.795 1.44 2.505 1.64 ;
      RECT 1.75 1.44 2.04 1.64 ;
      RECT 2.305 1.44 2.805 1.64 ;
      RECT 2.605 1.44 3.195 1.64 ;
      RECT 2.995 1.44 3.195 1.98 ;
      RECT 2.995 1.78 3.195 2.32 ;
      RECT 2.995 2.12 3.195 2.66 ;
      RECT 0.76 2.46 1.26 2.66 ;
      RECT 0.715 2.46 1.005 2.66 ;
      RECT 1.06 2.46 1.655 2.66 ;
      RECT 1.455 2.46 1.995 2.66 ;
      RECT 1.795 2.46 2.505 2.66 ;
      RECT 2.305 2.46 2.805 2.66 ;
      RECT 2.605 2.46 3.195 2.66 ;
      RECT 1.005 2.46 1.06 2.66 ;
      RECT 0.96 2.46 1.06 2.66 ;
      RECT 1.26 2.46 1.455 2.66 ;
      RECT 1.655 2.46 1.795 2.66 ;
      RECT 2.505 1.44 2.605 1.64 ;
      RECT 2.505 2.46 2.605 2.66 ;
      RECT 2.805 1.44 2.995 1.64 ;
      RECT 2.805 2.46 2.995 2.66 ;
      RECT 2.995 1.64 3.195 1.78 ;
      RECT 2.995 2.32 3.195 2.46 ;
      RECT 2.995 1.98 3.195 2.12 ;
  END
END gec_ring_stage_1

END LIBRARY
