VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO gec_arbiter_latch_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN gec_arbiter_latch_1 0 0 ;
  SIZE 5.76 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.71 1.46 2.245 1.62 ;
        RECT 2.035 1.46 2.295 1.62 ;
        RECT 1.935 1.46 2.035 1.475 ;
        RECT 1.935 1.46 2.085 1.475 ;
        RECT 1.87 1.46 2.035 1.62 ;
        RECT 0.895 1.265 1.935 1.475 ;
    END
  END T
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.515 1.46 4.05 1.62 ;
        RECT 3.465 1.46 3.725 1.62 ;
        RECT 3.725 1.46 3.825 1.475 ;
        RECT 3.725 1.46 3.89 1.62 ;
        RECT 3.675 1.46 3.825 1.475 ;
        RECT 3.825 1.265 4.865 1.475 ;
    END
  END B
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.8835 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.015 2.14 5.175 2.64 ;
        RECT 5.24 2.285 5.405 2.3 ;
        RECT 5.24 2.48 5.405 2.495 ;
        RECT 5.24 2.285 5.405 2.495 ;
        RECT 5.175 2.3 5.24 2.48 ;
        RECT 4.2 2.285 5.24 2.495 ;
    END
  END Q
  PIN QN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.8835 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.585 2.14 0.745 2.64 ;
        RECT 0.355 2.285 0.52 2.3 ;
        RECT 0.355 2.48 0.52 2.495 ;
        RECT 0.355 2.285 0.52 2.495 ;
        RECT 0.52 2.3 0.585 2.48 ;
        RECT 0.52 2.285 1.56 2.495 ;
    END
  END QN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 5.76 4 ;
        RECT 2.46 2.48 2.62 2.98 ;
        RECT 0.96 2.82 1.12 3.32 ;
        RECT 2.46 2.82 2.62 3.32 ;
        RECT 4.64 2.82 4.8 3.32 ;
        RECT 0.96 3.24 1.12 3.78 ;
        RECT 2.46 3.24 2.62 3.78 ;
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
        RECT 4.64 0.44 4.8 0.94 ;
        RECT 0.96 0 1.12 0.52 ;
        RECT 4.64 0 4.8 0.52 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.195 0.44 0.355 0.94 ;
      RECT 2.46 0.44 2.62 0.94 ;
      RECT 3.14 0.44 3.3 0.94 ;
      RECT 5.405 0.44 5.565 0.94 ;
      RECT 0.195 0.78 0.355 1.28 ;
      RECT 2.46 0.78 2.62 1.28 ;
      RECT 2.395 0.755 2.685 0.965 ;
      RECT 3.14 0.78 3.3 1.28 ;
      RECT 3.075 0.755 3.365 0.965 ;
      RECT 5.405 0.78 5.565 1.28 ;
      RECT 0.195 1.12 0.355 1.62 ;
      RECT 2.46 1.12 2.96 1.28 ;
      RECT 2.8 1.12 2.96 1.62 ;
      RECT 5.405 1.12 5.565 1.62 ;
      RECT 0.195 1.46 0.355 1.96 ;
      RECT 2.8 1.46 2.96 1.96 ;
      RECT 5.405 1.46 5.565 1.96 ;
      RECT 0.195 1.8 0.355 2.3 ;
      RECT 0.585 1.8 1.12 1.96 ;
      RECT 0.535 1.8 0.795 1.96 ;
      RECT 0.96 1.8 1.495 1.96 ;
      RECT 1.335 1.8 1.87 1.96 ;
      RECT 1.285 1.8 1.545 1.96 ;
      RECT 1.71 1.8 2.245 1.96 ;
      RECT 2.085 1.8 2.62 1.96 ;
      RECT 2.46 1.8 2.62 2.3 ;
      RECT 2.8 1.8 3.3 1.96 ;
      RECT 3.14 1.8 3.675 1.96 ;
      RECT 3.515 1.8 4.05 1.96 ;
      RECT 3.89 1.8 4.425 1.96 ;
      RECT 4.265 1.8 4.8 1.96 ;
      RECT 4.215 1.8 4.475 1.96 ;
      RECT 4.64 1.8 5.175 1.96 ;
      RECT 4.965 1.8 5.225 1.96 ;
      RECT 5.405 1.8 5.565 2.3 ;
      RECT 0.195 2.14 0.745 2.3 ;
      RECT 0.195 2.14 0.355 2.64 ;
      RECT 2.46 2.14 2.96 2.3 ;
      RECT 2.8 2.14 3.3 2.3 ;
      RECT 3.14 2.14 3.3 2.64 ;
      RECT 5.015 2.14 5.565 2.3 ;
      RECT 5.405 2.14 5.565 2.64 ;
      RECT 0.195 2.48 0.745 2.64 ;
      RECT 0.195 2.48 0.355 2.98 ;
      RECT 3.14 2.48 3.3 2.98 ;
      RECT 5.015 2.48 5.565 2.64 ;
      RECT 5.405 2.48 5.565 2.98 ;
      RECT 0.195 2.82 0.355 3.32 ;
      RECT 1.71 2.82 2.245 2.98 ;
      RECT 1.71 2.82 1.87 3.32 ;
      RECT 1.645 2.795 1.935 3.005 ;
      RECT 2.085 2.82 2.245 3.32 ;
      RECT 3.14 2.82 3.675 2.98 ;
      RECT 3.515 2.82 4.05 2.98 ;
      RECT 3.515 2.82 3.675 3.32 ;
      RECT 3.89 2.82 4.05 3.32 ;
      RECT 3.825 2.795 4.115 3.005 ;
      RECT 5.405 2.82 5.565 3.32 ;
      RECT 1.71 3.16 2.245 3.32 ;
      RECT 3.515 3.16 4.05 3.32 ;
      RECT 0.795 1.8 0.96 1.96 ;
      RECT 1.12 1.8 1.285 1.96 ;
      RECT 1.545 1.8 1.71 1.96 ;
      RECT 1.71 3.005 1.87 3.16 ;
      RECT 1.71 3.005 1.935 3.16 ;
      RECT 1.935 2.82 2.085 2.98 ;
      RECT 1.935 2.82 2.085 3.005 ;
      RECT 2.46 0.6 2.62 0.755 ;
      RECT 2.46 0.965 2.62 1.12 ;
      RECT 2.46 0.965 2.685 1.12 ;
      RECT 3.14 0.6 3.3 0.755 ;
      RECT 3.14 0.965 3.3 1.12 ;
      RECT 3.675 2.82 3.825 2.98 ;
      RECT 4.05 1.8 4.215 1.96 ;
      RECT 3.675 2.82 3.825 3.005 ;
      RECT 3.825 3.005 4.05 3.16 ;
      RECT 3.89 3.005 4.05 3.16 ;
      RECT 4.475 1.8 4.64 1.96 ;
      RECT 4.8 1.8 4.965 1.96 ;
      RECT 3.675 3.005 3.825 3.16 ;
      RECT 1.935 3.005 2.085 3.16 ;
    LAYER Via1 ;
      RECT 2.445 0.765 2.635 0.955 ;
      RECT 3.125 0.765 3.315 0.955 ;
      RECT 1.695 2.805 1.885 2.995 ;
      RECT 3.875 2.805 4.065 2.995 ;
    LAYER Metal2 ;
      RECT 2.44 0.76 2.64 1.3 ;
      RECT 2.395 0.76 2.685 0.96 ;
      RECT 3.12 0.76 3.32 1.3 ;
      RECT 3.075 0.76 3.365 0.96 ;
      RECT 2.44 1.1 2.64 1.64 ;
      RECT 3.12 1.1 3.32 1.64 ;
      RECT 2.44 1.44 2.64 1.98 ;
      RECT 3.12 1.44 3.32 1.98 ;
      RECT 2.44 1.78 2.64 2.32 ;
      RECT 3.12 1.78 3.32 2.32 ;
      RECT 2.44 2.12 2.64 2.66 ;
      RECT 3.12 2.12 3.32 2.66 ;
      RECT 2.44 2.46 2.64 3 ;
      RECT 3.12 2.46 3.32 3 ;
      RECT 1.69 2.8 2.265 3 ;
      RECT 1.645 2.8 1.935 3 ;
      RECT 2.065 2.8 2.64 3 ;
      RECT 3.12 2.8 3.695 3 ;
      RECT 3.495 2.8 4.07 3 ;
      RECT 3.825 2.8 4.115 3 ;
      RECT 1.935 2.8 2.065 3 ;
      RECT 1.89 2.8 2.065 3 ;
      RECT 2.265 2.8 2.44 3 ;
      RECT 2.44 2.66 2.64 2.8 ;
      RECT 2.44 0.96 2.64 1.1 ;
      RECT 2.44 1.3 2.64 1.44 ;
      RECT 2.44 1.64 2.64 1.78 ;
      RECT 2.44 1.98 2.64 2.12 ;
      RECT 2.44 2.32 2.64 2.46 ;
      RECT 3.12 0.96 3.32 1.1 ;
      RECT 3.12 1.3 3.32 1.44 ;
      RECT 3.12 1.64 3.32 1.78 ;
      RECT 3.12 1.98 3.32 2.12 ;
      RECT 3.12 2.32 3.32 2.46 ;
      RECT 3.12 2.66 3.32 2.8 ;
      RECT 3.32 2.8 3.495 3 ;
      RECT 3.695 2.8 3.825 3 ;
      RECT 3.695 2.8 3.87 3 ;
  END
END gec_arbiter_latch_1

END LIBRARY
