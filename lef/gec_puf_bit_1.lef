VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO gec_puf_bit_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN gec_puf_bit_1 0 0 ;
  SIZE 5.76 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN R
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.4836 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.335 1.8 1.87 1.96 ;
        RECT 1.285 1.8 1.545 1.96 ;
        RECT 1.71 1.8 1.87 2.3 ;
        RECT 3.89 1.8 4.425 1.96 ;
        RECT 3.89 1.8 4.05 2.3 ;
        RECT 4.215 1.8 4.475 1.96 ;
        RECT 1.71 2.14 1.87 2.64 ;
        RECT 3.89 2.14 4.05 2.64 ;
        RECT 1.71 2.48 1.87 2.98 ;
        RECT 3.89 2.48 4.05 2.98 ;
        RECT 1.71 2.82 1.87 3.32 ;
        RECT 3.89 2.82 4.05 3.32 ;
        RECT 1.71 3.16 2.245 3.32 ;
        RECT 2.085 3.16 2.62 3.32 ;
        RECT 2.46 3.16 2.96 3.32 ;
        RECT 2.8 3.16 3.3 3.32 ;
        RECT 3.14 3.16 3.675 3.32 ;
        RECT 3.515 3.16 4.05 3.32 ;
        RECT 1.545 1.8 1.71 1.96 ;
        RECT 2.245 3.16 2.395 3.175 ;
        RECT 3.365 3.16 3.515 3.175 ;
        RECT 4.05 1.8 4.215 1.96 ;
        RECT 2.395 2.965 3.365 3.175 ;
    END
  END R
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.8835 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.015 1.12 5.175 1.62 ;
        RECT 5.24 1.265 5.405 1.28 ;
        RECT 5.24 1.46 5.405 1.475 ;
        RECT 4.2 1.265 5.24 1.475 ;
    END
  END Q
  PIN QN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.8835 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.585 1.12 0.745 1.62 ;
        RECT 0.355 1.265 0.52 1.28 ;
        RECT 0.355 1.46 0.52 1.475 ;
        RECT 0.52 1.265 1.56 1.475 ;
    END
  END QN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 5.76 4 ;
        RECT 0.96 2.82 1.12 3.32 ;
        RECT 4.64 2.82 4.8 3.32 ;
        RECT 0.96 3.24 1.12 3.78 ;
        RECT 4.64 3.24 4.8 3.78 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 5.76 0.22 ;
        RECT 0.96 0.44 1.12 0.94 ;
        RECT 2.46 0.44 2.62 0.94 ;
        RECT 4.64 0.44 4.8 0.94 ;
        RECT 2.46 0.78 2.62 1.28 ;
        RECT 0.96 0 1.12 0.52 ;
        RECT 2.46 0 2.62 0.52 ;
        RECT 4.64 0 4.8 0.52 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.195 0.44 0.355 0.94 ;
      RECT 1.71 0.44 2.245 0.6 ;
      RECT 1.71 0.44 1.87 0.94 ;
      RECT 2.085 0.44 2.245 0.94 ;
      RECT 3.515 0.44 4.05 0.6 ;
      RECT 3.515 0.44 3.675 0.94 ;
      RECT 3.89 0.44 4.05 0.94 ;
      RECT 5.405 0.44 5.565 0.94 ;
      RECT 0.195 0.78 0.355 1.28 ;
      RECT 1.71 0.78 2.245 0.94 ;
      RECT 1.645 0.755 1.935 0.965 ;
      RECT 3.14 0.78 3.675 0.94 ;
      RECT 3.14 0.78 3.3 1.28 ;
      RECT 3.515 0.78 4.05 0.94 ;
      RECT 3.825 0.755 4.115 0.965 ;
      RECT 5.405 0.78 5.565 1.28 ;
      RECT 0.195 1.12 0.745 1.28 ;
      RECT 2.8 1.12 3.3 1.28 ;
      RECT 2.8 1.12 2.96 1.62 ;
      RECT 5.015 1.12 5.565 1.28 ;
      RECT 0.195 1.46 0.745 1.62 ;
      RECT 0.195 1.46 0.355 1.96 ;
      RECT 2.085 1.46 2.62 1.62 ;
      RECT 2.035 1.46 2.295 1.62 ;
      RECT 2.46 1.46 2.96 1.62 ;
      RECT 3.14 1.46 3.675 1.62 ;
      RECT 3.14 1.46 3.3 1.96 ;
      RECT 3.465 1.46 3.725 1.62 ;
      RECT 5.015 1.46 5.565 1.62 ;
      RECT 5.405 1.46 5.565 1.96 ;
      RECT 0.195 1.8 0.355 2.3 ;
      RECT 0.585 1.8 0.745 2.3 ;
      RECT 0.535 1.8 0.795 1.96 ;
      RECT 2.46 1.8 2.96 1.96 ;
      RECT 2.46 1.8 2.62 2.3 ;
      RECT 2.8 1.8 3.3 1.96 ;
      RECT 5.015 1.8 5.175 2.3 ;
      RECT 4.965 1.8 5.225 1.96 ;
      RECT 5.405 1.8 5.565 2.3 ;
      RECT 0.195 2.14 0.355 2.64 ;
      RECT 0.585 2.14 1.12 2.3 ;
      RECT 0.895 2.115 1.185 2.325 ;
      RECT 2.46 2.14 2.62 2.64 ;
      RECT 3.14 2.14 3.3 2.64 ;
      RECT 4.64 2.14 5.175 2.3 ;
      RECT 4.575 2.115 4.865 2.325 ;
      RECT 5.405 2.14 5.565 2.64 ;
      RECT 0.195 2.48 0.355 2.98 ;
      RECT 2.395 2.455 2.685 2.665 ;
      RECT 3.075 2.455 3.365 2.665 ;
      RECT 5.405 2.48 5.565 2.98 ;
      RECT 0.195 2.82 0.355 3.32 ;
      RECT 5.405 2.82 5.565 3.32 ;
      RECT 0.745 2.14 0.895 2.3 ;
      RECT 0.745 2.115 0.895 2.3 ;
      RECT 1.71 0.6 1.87 0.755 ;
      RECT 1.71 0.6 1.935 0.755 ;
      RECT 1.935 0.78 2.085 0.94 ;
      RECT 1.935 0.755 2.085 0.94 ;
      RECT 2.295 1.46 2.46 1.62 ;
      RECT 2.46 2.3 2.62 2.455 ;
      RECT 3.14 2.3 3.3 2.455 ;
      RECT 3.3 1.46 3.465 1.62 ;
      RECT 3.675 0.78 3.825 0.94 ;
      RECT 3.825 0.6 4.05 0.755 ;
      RECT 3.675 0.755 3.825 0.94 ;
      RECT 3.89 0.6 4.05 0.755 ;
      RECT 4.865 2.14 5.015 2.3 ;
      RECT 4.865 2.115 5.015 2.3 ;
      RECT 0.745 1.96 0.795 2.115 ;
      RECT 1.935 0.6 2.085 0.755 ;
      RECT 4.965 1.96 5.015 2.115 ;
      RECT 3.675 0.6 3.825 0.755 ;
    LAYER Via1 ;
      RECT 1.695 0.765 1.885 0.955 ;
      RECT 3.875 0.765 4.065 0.955 ;
      RECT 0.945 2.125 1.135 2.315 ;
      RECT 4.625 2.125 4.815 2.315 ;
      RECT 2.445 2.465 2.635 2.655 ;
      RECT 3.125 2.465 3.315 2.655 ;
    LAYER Metal2 ;
      RECT 1.69 0.76 2.265 0.96 ;
      RECT 1.645 0.76 1.935 0.96 ;
      RECT 2.065 0.76 2.64 0.96 ;
      RECT 2.44 0.76 2.64 1.3 ;
      RECT 3.12 0.76 3.695 0.96 ;
      RECT 3.12 0.76 3.32 1.3 ;
      RECT 3.495 0.76 4.07 0.96 ;
      RECT 3.825 0.76 4.115 0.96 ;
      RECT 2.44 1.1 2.64 1.64 ;
      RECT 3.12 1.1 3.32 1.64 ;
      RECT 2.44 1.44 2.64 1.98 ;
      RECT 3.12 1.44 3.32 1.98 ;
      RECT 1.69 1.78 2.265 1.98 ;
      RECT 1.69 1.78 1.89 2.32 ;
      RECT 2.065 1.78 2.64 1.98 ;
      RECT 2.44 1.78 2.64 2.32 ;
      RECT 3.12 1.78 3.695 1.98 ;
      RECT 3.12 1.78 3.32 2.32 ;
      RECT 3.495 1.78 4.07 1.98 ;
      RECT 3.87 1.78 4.07 2.32 ;
      RECT 0.94 2.12 1.515 2.32 ;
      RECT 0.895 2.12 1.185 2.32 ;
      RECT 1.315 2.12 1.89 2.32 ;
      RECT 2.44 2.12 2.64 2.66 ;
      RECT 3.12 2.12 3.32 2.66 ;
      RECT 3.87 2.12 4.445 2.32 ;
      RECT 4.245 2.12 4.82 2.32 ;
      RECT 4.575 2.12 4.865 2.32 ;
      RECT 2.395 2.46 2.685 2.66 ;
      RECT 3.075 2.46 3.365 2.66 ;
      RECT 1.185 2.12 1.315 2.32 ;
      RECT 1.14 2.12 1.315 2.32 ;
      RECT 1.515 2.12 1.69 2.32 ;
      RECT 1.69 1.98 1.89 2.12 ;
      RECT 1.935 0.76 2.065 0.96 ;
      RECT 1.89 0.76 2.065 0.96 ;
      RECT 1.89 1.78 2.065 1.98 ;
      RECT 2.265 0.76 2.44 0.96 ;
      RECT 2.265 1.78 2.44 1.98 ;
      RECT 2.44 0.96 2.64 1.1 ;
      RECT 2.44 1.64 2.64 1.78 ;
      RECT 2.44 1.98 2.64 2.12 ;
      RECT 2.44 2.32 2.64 2.46 ;
      RECT 2.44 1.3 2.64 1.44 ;
      RECT 3.12 2.32 3.32 2.46 ;
      RECT 3.12 0.96 3.32 1.1 ;
      RECT 3.32 0.76 3.495 0.96 ;
      RECT 3.12 1.3 3.32 1.44 ;
      RECT 3.12 1.64 3.32 1.78 ;
      RECT 3.12 1.98 3.32 2.12 ;
      RECT 3.32 1.78 3.495 1.98 ;
      RECT 3.695 0.76 3.825 0.96 ;
      RECT 3.695 0.76 3.87 0.96 ;
      RECT 3.695 1.78 3.87 1.98 ;
      RECT 3.87 1.98 4.07 2.12 ;
      RECT 4.07 2.12 4.245 2.32 ;
      RECT 4.445 2.12 4.575 2.32 ;
      RECT 4.445 2.12 4.62 2.32 ;
  END
END gec_puf_bit_1

END LIBRARY
