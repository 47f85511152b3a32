VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO gec_ring_stage_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN gec_ring_stage_1 0 0 ;
  SIZE 2.4 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.18 1.46 0.34 1.96 ;
        RECT 0.18 1.8 0.635 1.96 ;
        RECT 0.425 1.8 0.685 1.96 ;
        RECT 0.365 1.8 0.425 1.855 ;
        RECT 0.365 1.8 0.475 1.855 ;
        RECT 0.34 1.8 0.425 1.96 ;
        RECT 0.34 1.8 0.475 1.96 ;
        RECT 0.155 1.565 0.365 1.855 ;
    END
  END A
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.065 1.8 1.52 1.96 ;
        RECT 1.015 1.8 1.275 1.96 ;
        RECT 1.36 1.8 1.815 1.96 ;
        RECT 1.36 1.8 1.52 2.3 ;
        RECT 1.655 1.8 1.815 2.3 ;
        RECT 1.36 2.14 1.815 2.3 ;
        RECT 1.275 1.905 1.335 1.96 ;
        RECT 1.275 1.8 1.36 1.96 ;
        RECT 1.225 1.905 1.335 1.96 ;
        RECT 1.225 1.8 1.36 1.96 ;
        RECT 1.52 1.8 1.655 1.96 ;
        RECT 1.545 1.905 1.655 1.96 ;
        RECT 1.545 2.14 1.655 2.195 ;
        RECT 1.545 1.905 1.655 2.195 ;
        RECT 1.52 2.14 1.655 2.3 ;
        RECT 1.52 1.8 1.655 2.3 ;
        RECT 1.335 1.905 1.545 2.195 ;
    END
  END EN
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.1324 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.18 0.44 0.34 0.94 ;
        RECT 0.18 0.78 0.635 0.94 ;
        RECT 0.18 0.78 0.34 1.28 ;
        RECT 0.475 0.78 0.93 0.94 ;
        RECT 0.77 0.78 0.93 1.28 ;
        RECT 0.705 0.755 0.995 0.965 ;
        RECT 0.77 1.12 0.93 1.62 ;
        RECT 0.77 1.46 1.225 1.62 ;
        RECT 1.065 1.46 1.52 1.62 ;
        RECT 1.36 1.46 1.815 1.62 ;
        RECT 1.605 1.46 1.865 1.62 ;
        RECT 0.77 2.14 0.93 2.64 ;
        RECT 0.77 2.48 0.93 2.98 ;
        RECT 0.705 2.455 0.995 2.665 ;
        RECT 0.77 2.82 0.93 3.32 ;
        RECT 0.34 0.78 0.475 0.94 ;
        RECT 0.635 0.78 0.705 0.94 ;
        RECT 0.635 0.78 0.77 0.94 ;
        RECT 0.77 0.965 0.93 1.12 ;
        RECT 0.77 2.3 0.93 2.455 ;
        RECT 0.77 2.665 0.93 2.82 ;
        RECT 0.93 1.46 1.065 1.62 ;
        RECT 1.225 1.46 1.36 1.62 ;
        RECT 1.52 1.46 1.605 1.62 ;
        RECT 1.52 1.46 1.655 1.62 ;
        RECT 0.745 2.925 0.955 3.215 ;
    END
  END Y
  PIN TAP
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.8835 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.045 0.44 2.205 0.94 ;
        RECT 2.045 0.78 2.205 1.28 ;
        RECT 2.045 1.12 2.205 1.62 ;
        RECT 2.045 1.46 2.205 1.96 ;
        RECT 2.045 1.8 2.205 2.3 ;
        RECT 2.045 2.14 2.205 2.64 ;
        RECT 2.045 2.48 2.205 2.98 ;
        RECT 2.045 2.82 2.205 3.32 ;
        RECT 2.02 0.545 2.23 0.835 ;
    END
  END TAP
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 2.4 4 ;
        RECT 0.18 2.14 0.34 2.64 ;
        RECT 0.18 2.48 0.34 2.98 ;
        RECT 1.36 2.48 1.52 2.98 ;
        RECT 0.18 2.82 0.34 3.32 ;
        RECT 1.36 2.82 1.52 3.32 ;
        RECT 0.18 3.24 0.34 3.78 ;
        RECT 1.36 3.24 1.52 3.78 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.4 0.22 ;
        RECT 1.36 0.44 1.52 0.94 ;
        RECT 1.36 0.78 1.52 1.28 ;
        RECT 1.36 0 1.52 0.52 ;
    END
  END VSS
  OBS
    LAYER Via1 ;
      RECT 0.755 0.765 0.945 0.955 ;
      RECT 0.755 2.465 0.945 2.655 ;
    LAYER Metal2 ;
      RECT 0.75 0.76 0.95 1.3 ;
      RECT 0.705 0.76 0.995 0.96 ;
      RECT 0.75 1.1 0.95 1.64 ;
      RECT 0.75 1.44 0.95 1.98 ;
      RECT 0.75 1.78 0.95 2.32 ;
      RECT 0.75 2.12 0.95 2.66 ;
      RECT 0.705 2.46 0.995 2.66 ;
      RECT 0.75 0.96 0.95 1.1 ;
      RECT 0.75 2.32 0.95 2.46 ;
      RECT 0.75 1.3 0.95 1.44 ;
      RECT 0.75 1.64 0.95 1.78 ;
      RECT 0.75 1.98 0.95 2.12 ;
  END
END gec_ring_stage_1

END LIBRARY
