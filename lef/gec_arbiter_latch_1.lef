VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO gec_arbiter_latch_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN gec_arbiter_latch_1 0 0 ;
  SIZE 4.8 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.045 1.46 2.205 1.96 ;
        RECT 1.75 1.8 2.205 1.96 ;
        RECT 1.7 1.8 1.96 1.96 ;
        RECT 1.96 1.8 2.02 1.855 ;
        RECT 1.96 1.8 2.045 1.96 ;
        RECT 1.91 1.8 2.02 1.855 ;
        RECT 1.91 1.8 2.045 1.96 ;
        RECT 2.02 1.565 2.23 1.855 ;
    END
  END T
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.145 1.12 3.305 1.62 ;
        RECT 2.85 1.46 3.305 1.62 ;
        RECT 2.8 1.46 3.06 1.62 ;
        RECT 3.06 1.46 3.12 1.515 ;
        RECT 3.06 1.46 3.145 1.62 ;
        RECT 3.01 1.46 3.12 1.515 ;
        RECT 3.01 1.46 3.145 1.62 ;
        RECT 3.12 1.225 3.33 1.515 ;
    END
  END B
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.8835 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.42 0.44 4.58 0.94 ;
        RECT 4.42 0.78 4.58 1.28 ;
        RECT 4.42 1.12 4.58 1.62 ;
        RECT 4.42 1.46 4.58 1.96 ;
        RECT 4.42 1.8 4.58 2.3 ;
        RECT 4.42 2.14 4.58 2.64 ;
        RECT 4.42 2.48 4.58 2.98 ;
        RECT 4.42 2.82 4.58 3.32 ;
        RECT 4.395 0.545 4.605 0.835 ;
    END
  END Q
  PIN QN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.8835 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.18 0.44 0.34 0.94 ;
        RECT 0.18 0.78 0.34 1.28 ;
        RECT 0.18 1.12 0.34 1.62 ;
        RECT 0.18 1.46 0.34 1.96 ;
        RECT 0.18 1.8 0.34 2.3 ;
        RECT 0.18 2.14 0.34 2.64 ;
        RECT 0.18 2.48 0.34 2.98 ;
        RECT 0.18 2.82 0.34 3.32 ;
        RECT 0.155 2.245 0.365 2.535 ;
    END
  END QN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.8 4 ;
        RECT 3.735 2.14 3.895 2.64 ;
        RECT 0.865 2.48 1.025 2.98 ;
        RECT 2.045 2.48 2.205 2.98 ;
        RECT 3.735 2.48 3.895 2.98 ;
        RECT 0.865 2.82 1.025 3.32 ;
        RECT 2.045 2.82 2.205 3.32 ;
        RECT 3.735 2.82 3.895 3.32 ;
        RECT 0.865 3.24 1.025 3.78 ;
        RECT 2.045 3.24 2.205 3.78 ;
        RECT 3.735 3.24 3.895 3.78 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.8 0.22 ;
        RECT 0.865 0.44 1.025 0.94 ;
        RECT 3.735 0.44 3.895 0.94 ;
        RECT 0.865 0.78 1.025 1.28 ;
        RECT 3.735 0.78 3.895 1.28 ;
        RECT 0.865 0 1.025 0.52 ;
        RECT 3.735 0 3.895 0.52 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.045 0.44 2.205 0.94 ;
      RECT 2.555 0.44 2.715 0.94 ;
      RECT 2.045 0.78 2.205 1.28 ;
      RECT 2.555 0.78 2.715 1.28 ;
      RECT 2.49 0.755 2.78 0.965 ;
      RECT 1.455 1.12 1.91 1.28 ;
      RECT 1.39 1.095 1.68 1.305 ;
      RECT 1.75 1.12 2.205 1.28 ;
      RECT 0.57 1.8 1.025 1.96 ;
      RECT 0.52 1.8 0.78 1.96 ;
      RECT 0.865 1.8 1.32 1.96 ;
      RECT 0.8 1.775 1.09 1.985 ;
      RECT 1.11 1.8 1.37 1.96 ;
      RECT 2.555 1.8 3.01 1.96 ;
      RECT 2.555 1.8 2.715 2.3 ;
      RECT 2.85 1.8 3.305 1.96 ;
      RECT 3.145 1.8 3.6 1.96 ;
      RECT 3.44 1.8 3.895 1.96 ;
      RECT 3.39 1.8 3.65 1.96 ;
      RECT 3.735 1.8 4.19 1.96 ;
      RECT 3.98 1.8 4.24 1.96 ;
      RECT 1.455 2.14 1.91 2.3 ;
      RECT 1.455 2.14 1.615 2.64 ;
      RECT 1.75 2.14 2.205 2.3 ;
      RECT 2.045 2.14 2.715 2.3 ;
      RECT 3.145 2.14 3.305 2.64 ;
      RECT 1.455 2.48 1.615 2.98 ;
      RECT 3.145 2.48 3.305 2.98 ;
      RECT 1.455 2.82 1.615 3.32 ;
      RECT 1.39 2.795 1.68 3.005 ;
      RECT 2.555 2.82 3.01 2.98 ;
      RECT 2.49 2.795 2.78 3.005 ;
      RECT 2.85 2.82 3.305 2.98 ;
      RECT 3.145 2.82 3.305 3.32 ;
      RECT 0.78 1.8 0.8 1.96 ;
      RECT 0.78 1.8 0.865 1.96 ;
      RECT 0.73 1.8 0.8 1.96 ;
      RECT 0.73 1.8 0.865 1.96 ;
      RECT 1.025 1.8 1.11 1.96 ;
      RECT 1.025 1.8 1.16 1.96 ;
      RECT 1.09 1.8 1.11 1.96 ;
      RECT 1.09 1.8 1.16 1.96 ;
      RECT 1.68 1.12 1.75 1.28 ;
      RECT 1.455 2.64 1.615 2.795 ;
      RECT 1.455 3.005 1.615 3.16 ;
      RECT 1.615 1.12 1.75 1.28 ;
      RECT 1.615 2.14 1.75 2.3 ;
      RECT 1.91 1.12 2.045 1.28 ;
      RECT 1.91 2.14 2.045 2.3 ;
      RECT 2.555 0.6 2.715 0.755 ;
      RECT 2.555 0.965 2.715 1.12 ;
      RECT 2.78 2.82 2.85 2.98 ;
      RECT 2.715 1.8 2.85 1.96 ;
      RECT 2.715 2.82 2.85 2.98 ;
      RECT 3.01 1.8 3.145 1.96 ;
      RECT 3.01 2.82 3.145 2.98 ;
      RECT 3.305 1.8 3.39 1.96 ;
      RECT 3.305 1.8 3.44 1.96 ;
      RECT 3.6 1.8 3.735 1.96 ;
      RECT 3.65 1.8 3.735 1.96 ;
      RECT 3.895 1.8 3.98 1.96 ;
      RECT 3.895 1.8 4.03 1.96 ;
    LAYER Via1 ;
      RECT 2.54 0.765 2.73 0.955 ;
      RECT 1.44 1.105 1.63 1.295 ;
      RECT 0.85 1.785 1.04 1.975 ;
      RECT 1.44 2.805 1.63 2.995 ;
      RECT 2.54 2.805 2.73 2.995 ;
    LAYER Metal2 ;
      RECT 0.16 0.42 0.75 0.62 ;
      RECT 0.16 0.42 0.36 0.96 ;
      RECT 0.55 0.42 1.045 0.62 ;
      RECT 0.845 0.42 1.34 0.62 ;
      RECT 1.14 0.42 1.635 0.62 ;
      RECT 1.435 0.42 1.93 0.62 ;
      RECT 1.73 0.42 2.225 0.62 ;
      RECT 2.025 0.42 2.735 0.62 ;
      RECT 2.535 0.42 2.735 0.96 ;
      RECT 0.16 0.76 0.36 1.3 ;
      RECT 2.535 0.76 2.735 1.3 ;
      RECT 2.49 0.76 2.78 0.96 ;
      RECT 0.16 1.1 0.36 1.64 ;
      RECT 1.435 1.1 1.635 1.64 ;
      RECT 1.39 1.1 1.68 1.3 ;
      RECT 2.535 1.1 2.735 1.64 ;
      RECT 0.16 1.44 0.36 1.98 ;
      RECT 1.435 1.44 1.635 1.98 ;
      RECT 2.535 1.44 2.735 1.98 ;
      RECT 0.16 1.78 0.75 1.98 ;
      RECT 0.55 1.78 1.045 1.98 ;
      RECT 0.8 1.78 1.09 1.98 ;
      RECT 1.435 1.78 1.635 2.32 ;
      RECT 2.535 1.78 2.735 2.32 ;
      RECT 1.435 2.12 1.635 2.66 ;
      RECT 2.535 2.12 2.735 2.66 ;
      RECT 1.435 2.46 1.635 3 ;
      RECT 2.535 2.46 2.735 3 ;
      RECT 1.39 2.8 1.68 3 ;
      RECT 2.49 2.8 2.78 3 ;
      RECT 0.16 0.62 0.36 0.76 ;
      RECT 0.36 0.42 0.55 0.62 ;
      RECT 0.16 0.96 0.36 1.1 ;
      RECT 0.16 1.3 0.36 1.44 ;
      RECT 0.16 1.64 0.36 1.78 ;
      RECT 0.36 1.78 0.55 1.98 ;
      RECT 0.75 0.42 0.845 0.62 ;
      RECT 0.75 1.78 0.8 1.98 ;
      RECT 0.75 1.78 0.845 1.98 ;
      RECT 1.045 0.42 1.14 0.62 ;
      RECT 1.34 0.42 1.435 0.62 ;
      RECT 1.635 0.42 1.73 0.62 ;
      RECT 1.435 1.3 1.635 1.44 ;
      RECT 1.435 2.66 1.635 2.8 ;
      RECT 1.435 1.64 1.635 1.78 ;
      RECT 1.435 1.98 1.635 2.12 ;
      RECT 1.435 2.32 1.635 2.46 ;
      RECT 1.93 0.42 2.025 0.62 ;
      RECT 2.49 0.62 2.735 0.76 ;
      RECT 2.535 0.62 2.735 0.76 ;
      RECT 2.535 0.96 2.735 1.1 ;
      RECT 2.535 2.66 2.735 2.8 ;
      RECT 2.535 1.3 2.735 1.44 ;
      RECT 2.535 1.64 2.735 1.78 ;
      RECT 2.535 1.98 2.735 2.12 ;
      RECT 2.535 2.32 2.735 2.46 ;
  END
END gec_arbiter_latch_1

END LIBRARY
