VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO gec_puf_bit_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN gec_puf_bit_1 0 0 ;
  SIZE 4.8 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN R
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.4836 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.16 1.8 1.32 2.3 ;
        RECT 1.11 1.8 1.37 1.96 ;
        RECT 3.145 1.8 3.6 1.96 ;
        RECT 3.145 1.8 3.305 2.3 ;
        RECT 3.39 1.8 3.65 1.96 ;
        RECT 1.16 2.14 1.615 2.3 ;
        RECT 1.455 2.14 1.615 2.64 ;
        RECT 3.145 2.14 3.305 2.64 ;
        RECT 1.455 2.48 1.615 2.98 ;
        RECT 3.145 2.48 3.305 2.98 ;
        RECT 1.455 2.82 1.615 3.32 ;
        RECT 3.145 2.82 3.305 3.32 ;
        RECT 1.455 3.16 1.91 3.32 ;
        RECT 1.75 3.16 2.205 3.32 ;
        RECT 2.045 3.16 2.715 3.32 ;
        RECT 2.555 3.16 3.01 3.32 ;
        RECT 2.85 3.16 3.305 3.32 ;
        RECT 1.345 2.14 1.455 2.195 ;
        RECT 1.32 2.14 1.455 2.3 ;
        RECT 1.615 3.16 1.75 3.32 ;
        RECT 1.91 3.16 2.045 3.32 ;
        RECT 2.715 3.16 2.85 3.32 ;
        RECT 3.01 3.16 3.145 3.32 ;
        RECT 3.305 1.8 3.39 1.96 ;
        RECT 3.305 1.8 3.44 1.96 ;
        RECT 1.135 1.905 1.345 2.195 ;
    END
  END R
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
        RECT 0.155 2.925 0.365 3.215 ;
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
        RECT 3.735 2.48 3.895 2.98 ;
        RECT 0.865 2.82 1.025 3.32 ;
        RECT 3.735 2.82 3.895 3.32 ;
        RECT 0.865 3.24 1.025 3.78 ;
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
        RECT 2.045 0.44 2.205 0.94 ;
        RECT 3.735 0.44 3.895 0.94 ;
        RECT 0.865 0.78 1.025 1.28 ;
        RECT 2.045 0.78 2.205 1.28 ;
        RECT 0.865 0 1.025 0.52 ;
        RECT 2.045 0 2.205 0.52 ;
        RECT 3.735 0 3.895 0.52 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.455 0.44 1.615 0.94 ;
      RECT 3.145 0.44 3.305 0.94 ;
      RECT 1.455 0.78 1.615 1.28 ;
      RECT 1.39 0.755 1.68 0.965 ;
      RECT 2.555 0.78 3.01 0.94 ;
      RECT 2.49 0.755 2.78 0.965 ;
      RECT 2.85 0.78 3.305 0.94 ;
      RECT 3.145 0.78 3.305 1.28 ;
      RECT 1.455 1.12 1.615 1.62 ;
      RECT 3.145 1.12 3.6 1.28 ;
      RECT 3.44 1.12 3.895 1.28 ;
      RECT 3.735 1.12 4.19 1.28 ;
      RECT 4.03 1.12 4.19 1.62 ;
      RECT 0.57 1.46 1.025 1.62 ;
      RECT 0.52 1.46 0.78 1.62 ;
      RECT 0.865 1.46 1.32 1.62 ;
      RECT 1.16 1.46 1.615 1.62 ;
      RECT 1.455 1.46 1.91 1.62 ;
      RECT 1.75 1.46 2.205 1.62 ;
      RECT 2.045 1.46 2.715 1.62 ;
      RECT 2.555 1.46 3.01 1.62 ;
      RECT 2.8 1.46 3.06 1.62 ;
      RECT 3.98 1.46 4.24 1.62 ;
      RECT 1.75 1.8 2.205 1.96 ;
      RECT 1.7 1.8 1.96 1.96 ;
      RECT 2.045 1.8 2.715 1.96 ;
      RECT 2.555 1.8 2.715 2.3 ;
      RECT 2.045 2.14 2.205 2.64 ;
      RECT 2.555 2.14 2.715 2.64 ;
      RECT 2.49 2.115 2.78 2.325 ;
      RECT 2.045 2.48 2.205 2.98 ;
      RECT 1.98 2.455 2.27 2.665 ;
      RECT 2.555 2.48 2.715 2.98 ;
      RECT 0.78 1.46 0.865 1.62 ;
      RECT 0.73 1.46 0.865 1.62 ;
      RECT 1.025 1.46 1.16 1.62 ;
      RECT 1.32 1.46 1.455 1.62 ;
      RECT 1.615 1.46 1.75 1.62 ;
      RECT 1.455 0.6 1.615 0.755 ;
      RECT 1.455 0.965 1.615 1.12 ;
      RECT 1.91 1.46 2.045 1.62 ;
      RECT 1.96 1.8 2.045 1.96 ;
      RECT 1.91 1.8 2.045 1.96 ;
      RECT 2.045 2.3 2.205 2.455 ;
      RECT 2.045 2.665 2.205 2.82 ;
      RECT 2.715 1.46 2.8 1.62 ;
      RECT 2.715 1.46 2.85 1.62 ;
      RECT 2.49 1.96 2.715 2.115 ;
      RECT 2.78 0.78 2.85 0.94 ;
      RECT 2.555 1.96 2.715 2.115 ;
      RECT 2.555 2.325 2.715 2.48 ;
      RECT 2.715 0.78 2.85 0.94 ;
      RECT 3.01 0.78 3.145 0.94 ;
      RECT 3.305 1.12 3.44 1.28 ;
      RECT 3.6 1.12 3.735 1.28 ;
      RECT 3.895 1.12 4.03 1.28 ;
    LAYER Via1 ;
      RECT 1.44 0.765 1.63 0.955 ;
      RECT 2.54 0.765 2.73 0.955 ;
      RECT 2.54 2.125 2.73 2.315 ;
      RECT 2.03 2.465 2.22 2.655 ;
    LAYER Metal2 ;
      RECT 0.16 0.76 0.75 0.96 ;
      RECT 0.16 0.76 0.36 1.3 ;
      RECT 0.55 0.76 1.045 0.96 ;
      RECT 0.845 0.76 1.34 0.96 ;
      RECT 1.14 0.76 1.635 0.96 ;
      RECT 1.39 0.76 1.68 0.96 ;
      RECT 2.535 0.76 2.735 1.3 ;
      RECT 2.49 0.76 2.78 0.96 ;
      RECT 0.16 1.1 0.36 1.64 ;
      RECT 2.535 1.1 2.735 1.64 ;
      RECT 0.16 1.44 0.36 1.98 ;
      RECT 2.535 1.44 2.735 1.98 ;
      RECT 0.16 1.78 0.36 2.32 ;
      RECT 2.535 1.78 2.735 2.32 ;
      RECT 0.16 2.12 0.36 2.66 ;
      RECT 2.49 2.12 2.78 2.32 ;
      RECT 0.16 2.46 0.75 2.66 ;
      RECT 0.55 2.46 1.045 2.66 ;
      RECT 0.845 2.46 1.34 2.66 ;
      RECT 1.14 2.46 1.635 2.66 ;
      RECT 1.435 2.46 1.93 2.66 ;
      RECT 1.73 2.46 2.225 2.66 ;
      RECT 1.98 2.46 2.27 2.66 ;
      RECT 0.16 0.96 0.36 1.1 ;
      RECT 0.36 0.76 0.55 0.96 ;
      RECT 0.16 1.3 0.36 1.44 ;
      RECT 0.16 1.64 0.36 1.78 ;
      RECT 0.16 1.98 0.36 2.12 ;
      RECT 0.16 2.32 0.36 2.46 ;
      RECT 0.36 2.46 0.55 2.66 ;
      RECT 0.75 0.76 0.845 0.96 ;
      RECT 0.75 2.46 0.845 2.66 ;
      RECT 1.045 0.76 1.14 0.96 ;
      RECT 1.045 2.46 1.14 2.66 ;
      RECT 1.34 0.76 1.39 0.96 ;
      RECT 1.34 0.76 1.435 0.96 ;
      RECT 1.34 2.46 1.435 2.66 ;
      RECT 1.635 2.46 1.73 2.66 ;
      RECT 1.93 2.46 1.98 2.66 ;
      RECT 1.93 2.46 2.025 2.66 ;
      RECT 2.535 0.96 2.735 1.1 ;
      RECT 2.535 1.98 2.735 2.12 ;
      RECT 2.535 1.3 2.735 1.44 ;
      RECT 2.535 1.64 2.735 1.78 ;
  END
END gec_puf_bit_1

END LIBRARY
