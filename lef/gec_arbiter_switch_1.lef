VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO gec_arbiter_switch_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN gec_arbiter_switch_1 0 0 ;
  SIZE 10.56 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.7254 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.47 1.46 0.935 1.62 ;
        RECT 0.42 1.46 0.68 1.62 ;
        RECT 0.775 1.46 0.935 1.96 ;
        RECT 0.71 1.435 1 1.645 ;
        RECT 9.625 1.46 10.09 1.62 ;
        RECT 9.625 1.46 9.785 1.96 ;
        RECT 9.56 1.435 9.85 1.645 ;
        RECT 9.88 1.46 10.14 1.62 ;
        RECT 0.775 1.8 0.935 2.3 ;
        RECT 9.625 1.8 9.785 2.3 ;
        RECT 0.47 2.14 0.935 2.3 ;
        RECT 9.625 2.14 10.09 2.3 ;
        RECT 4.12 2.82 4.52 2.98 ;
        RECT 4.055 2.795 4.345 3.005 ;
        RECT 4.36 2.82 4.76 2.98 ;
        RECT 4.6 2.82 5 2.98 ;
        RECT 4.84 2.82 5.24 2.98 ;
        RECT 5.08 2.82 5.48 2.98 ;
        RECT 5.32 2.82 5.72 2.98 ;
        RECT 5.56 2.82 5.96 2.98 ;
        RECT 5.8 2.82 6.2 2.98 ;
        RECT 6.04 2.82 6.44 2.98 ;
        RECT 6.215 2.795 6.505 3.005 ;
        RECT 0.355 1.46 0.42 1.62 ;
        RECT 0.355 1.46 0.47 1.62 ;
        RECT 0.355 2.14 0.47 2.3 ;
        RECT 0.63 1.46 0.71 1.62 ;
        RECT 0.63 1.46 0.775 1.62 ;
        RECT 0.63 2.14 0.775 2.3 ;
        RECT 0.68 1.46 0.71 1.62 ;
        RECT 0.68 1.46 0.775 1.62 ;
        RECT 0.775 1.645 0.935 1.8 ;
        RECT 4.345 2.82 4.36 2.98 ;
        RECT 4.28 2.82 4.36 2.98 ;
        RECT 4.52 2.82 4.6 2.98 ;
        RECT 4.76 2.82 4.775 2.835 ;
        RECT 4.76 2.82 4.84 2.98 ;
        RECT 5 2.82 5.08 2.98 ;
        RECT 5.785 2.82 5.8 2.835 ;
        RECT 5.24 2.82 5.32 2.98 ;
        RECT 5.48 2.82 5.56 2.98 ;
        RECT 5.72 2.82 5.8 2.98 ;
        RECT 5.96 2.82 6.04 2.98 ;
        RECT 6.2 2.82 6.215 2.98 ;
        RECT 6.2 2.82 6.28 2.98 ;
        RECT 9.625 1.645 9.785 1.8 ;
        RECT 9.85 1.46 9.88 1.62 ;
        RECT 9.85 1.46 9.93 1.62 ;
        RECT 9.785 1.46 9.88 1.62 ;
        RECT 9.785 1.46 9.93 1.62 ;
        RECT 9.785 2.14 9.93 2.3 ;
        RECT 10.09 1.46 10.205 1.62 ;
        RECT 10.09 2.14 10.205 2.3 ;
        RECT 10.14 1.46 10.205 1.62 ;
        RECT 4.775 2.625 5.785 2.835 ;
    END
  END C
  PIN TI
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.4836 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.32 1.12 5.72 1.28 ;
        RECT 5.32 1.12 5.48 1.62 ;
        RECT 5.56 1.12 5.96 1.28 ;
        RECT 5.8 1.12 6.2 1.28 ;
        RECT 6.04 1.12 6.44 1.28 ;
        RECT 6.28 1.12 6.68 1.28 ;
        RECT 6.52 1.12 6.68 1.62 ;
        RECT 4.36 1.46 4.52 1.96 ;
        RECT 4.31 1.46 4.57 1.62 ;
        RECT 5.27 1.46 5.53 1.62 ;
        RECT 6.47 1.46 6.73 1.62 ;
        RECT 2.385 1.8 2.82 1.96 ;
        RECT 2.66 1.8 3.095 1.96 ;
        RECT 2.61 1.8 2.87 1.96 ;
        RECT 2.87 1.775 3.16 1.985 ;
        RECT 4.295 1.775 4.585 1.985 ;
        RECT 2.61 1.945 2.66 1.96 ;
        RECT 2.545 1.8 2.61 1.96 ;
        RECT 2.545 1.8 2.66 1.96 ;
        RECT 2.82 1.8 2.87 1.96 ;
        RECT 2.82 1.8 2.935 1.96 ;
        RECT 2.87 1.8 2.935 1.96 ;
        RECT 4.31 1.62 4.57 1.775 ;
        RECT 4.36 1.62 4.52 1.775 ;
        RECT 5.48 1.12 5.56 1.28 ;
        RECT 5.72 1.12 5.8 1.28 ;
        RECT 5.96 1.12 6.04 1.28 ;
        RECT 6.2 1.12 6.28 1.28 ;
        RECT 6.44 1.12 6.52 1.28 ;
        RECT 1.77 1.945 2.61 2.155 ;
    END
  END TI
  PIN BI
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.4836 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.88 1.12 4.28 1.28 ;
        RECT 3.88 1.12 4.04 1.62 ;
        RECT 4.12 1.12 4.52 1.28 ;
        RECT 4.36 1.12 4.76 1.28 ;
        RECT 4.6 1.12 5 1.28 ;
        RECT 4.84 1.12 5 1.62 ;
        RECT 3.83 1.46 4.09 1.62 ;
        RECT 4.84 1.46 5 1.96 ;
        RECT 4.84 1.8 5.24 1.96 ;
        RECT 5.08 1.8 5.48 1.96 ;
        RECT 5.32 1.8 5.72 1.96 ;
        RECT 5.56 1.8 5.96 1.96 ;
        RECT 5.8 1.8 6.2 1.96 ;
        RECT 5.975 1.775 6.265 1.985 ;
        RECT 7.465 1.8 7.9 1.96 ;
        RECT 7.4 1.775 7.69 1.985 ;
        RECT 7.74 1.8 8.175 1.96 ;
        RECT 7.69 1.8 7.95 1.96 ;
        RECT 4.04 1.12 4.12 1.28 ;
        RECT 4.28 1.12 4.36 1.28 ;
        RECT 4.52 1.12 4.6 1.28 ;
        RECT 4.76 1.12 4.84 1.28 ;
        RECT 5 1.8 5.08 1.96 ;
        RECT 5.24 1.8 5.32 1.96 ;
        RECT 5.48 1.8 5.56 1.96 ;
        RECT 5.72 1.8 5.8 1.96 ;
        RECT 5.96 1.8 5.975 1.96 ;
        RECT 5.96 1.8 6.04 1.96 ;
        RECT 7.69 1.8 7.74 1.96 ;
        RECT 7.625 1.8 7.69 1.96 ;
        RECT 7.625 1.8 7.74 1.96 ;
        RECT 7.9 1.945 7.95 1.96 ;
        RECT 7.9 1.8 8.015 1.96 ;
        RECT 7.95 1.8 8.015 1.96 ;
        RECT 7.95 1.945 8.79 2.155 ;
    END
  END BI
  PIN TO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.3392 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.935 0.78 3.095 1.28 ;
        RECT 2.935 1.12 3.37 1.28 ;
        RECT 3.21 1.12 3.645 1.28 ;
        RECT 3.485 1.12 3.645 1.62 ;
        RECT 3.485 1.46 3.645 1.96 ;
        RECT 3.485 1.8 3.645 2.3 ;
        RECT 3.485 2.14 3.645 2.64 ;
        RECT 2.385 2.48 2.82 2.64 ;
        RECT 2.385 2.48 2.545 2.98 ;
        RECT 2.66 2.48 3.095 2.64 ;
        RECT 2.935 2.48 3.37 2.64 ;
        RECT 3.21 2.48 3.645 2.64 ;
        RECT 2.545 2.48 2.66 2.64 ;
        RECT 2.82 2.48 2.87 2.495 ;
        RECT 2.82 2.48 2.935 2.64 ;
        RECT 3.095 2.48 3.21 2.64 ;
        RECT 3.095 1.12 3.21 1.28 ;
        RECT 3.37 1.12 3.485 1.28 ;
        RECT 3.37 2.48 3.485 2.64 ;
        RECT 2.87 2.285 3.71 2.495 ;
    END
  END TO
  PIN BO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.3392 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 7.465 0.78 7.625 1.28 ;
        RECT 6.915 1.12 7.35 1.28 ;
        RECT 6.915 1.12 7.075 1.62 ;
        RECT 7.19 1.12 7.625 1.28 ;
        RECT 6.915 1.46 7.075 1.96 ;
        RECT 6.915 1.8 7.075 2.3 ;
        RECT 6.915 2.14 7.075 2.64 ;
        RECT 6.915 2.48 7.35 2.64 ;
        RECT 7.19 2.48 7.625 2.64 ;
        RECT 7.465 2.48 7.9 2.64 ;
        RECT 7.74 2.48 8.175 2.64 ;
        RECT 8.015 2.48 8.175 2.98 ;
        RECT 7.69 2.48 7.74 2.495 ;
        RECT 7.075 1.12 7.19 1.28 ;
        RECT 7.075 2.48 7.19 2.64 ;
        RECT 7.35 1.12 7.465 1.28 ;
        RECT 7.35 2.48 7.465 2.64 ;
        RECT 7.625 2.48 7.74 2.64 ;
        RECT 7.9 2.48 8.015 2.64 ;
        RECT 6.85 2.285 7.69 2.495 ;
    END
  END BO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 10.56 4 ;
        RECT 0.775 2.82 0.935 3.32 ;
        RECT 3.485 2.82 3.645 3.32 ;
        RECT 6.915 2.82 7.075 3.32 ;
        RECT 9.625 2.82 9.785 3.32 ;
        RECT 0.775 3.24 0.935 3.78 ;
        RECT 3.485 3.24 3.645 3.78 ;
        RECT 6.915 3.24 7.075 3.78 ;
        RECT 9.625 3.24 9.785 3.78 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 10.56 0.22 ;
        RECT 0.195 0.44 0.355 0.94 ;
        RECT 1.835 0.44 1.995 0.94 ;
        RECT 8.565 0.44 8.725 0.94 ;
        RECT 10.205 0.44 10.365 0.94 ;
        RECT 0.195 0 0.355 0.52 ;
        RECT 1.835 0 1.995 0.52 ;
        RECT 8.565 0 8.725 0.52 ;
        RECT 10.205 0 10.365 0.52 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.775 0.44 0.935 0.94 ;
      RECT 1.285 0.44 1.445 0.94 ;
      RECT 2.385 0.44 2.82 0.6 ;
      RECT 2.385 0.44 2.545 0.94 ;
      RECT 2.66 0.44 3.095 0.6 ;
      RECT 2.935 0.44 3.37 0.6 ;
      RECT 3.21 0.44 3.645 0.6 ;
      RECT 3.485 0.44 3.645 0.94 ;
      RECT 6.915 0.44 7.35 0.6 ;
      RECT 6.915 0.44 7.075 0.94 ;
      RECT 7.19 0.44 7.625 0.6 ;
      RECT 7.465 0.44 7.9 0.6 ;
      RECT 7.74 0.44 8.175 0.6 ;
      RECT 8.015 0.44 8.175 0.94 ;
      RECT 9.115 0.44 9.275 0.94 ;
      RECT 9.625 0.44 9.785 0.94 ;
      RECT 0.71 0.755 1 0.965 ;
      RECT 1.285 0.78 1.445 1.28 ;
      RECT 2.385 0.78 2.545 1.28 ;
      RECT 8.015 0.78 8.175 1.28 ;
      RECT 9.115 0.78 9.275 1.28 ;
      RECT 9.56 0.755 9.85 0.965 ;
      RECT 1.285 1.12 1.72 1.28 ;
      RECT 1.56 1.12 1.995 1.28 ;
      RECT 1.835 1.12 2.27 1.28 ;
      RECT 2.11 1.12 2.545 1.28 ;
      RECT 8.015 1.12 8.45 1.28 ;
      RECT 8.29 1.12 8.725 1.28 ;
      RECT 8.565 1.12 9 1.28 ;
      RECT 8.84 1.12 9.275 1.28 ;
      RECT 0.195 1.46 0.63 1.62 ;
      RECT 0.195 1.46 0.355 1.96 ;
      RECT 1.285 1.46 1.72 1.62 ;
      RECT 1.285 1.46 1.445 1.96 ;
      RECT 1.56 1.46 1.995 1.62 ;
      RECT 1.835 1.46 2.27 1.62 ;
      RECT 2.06 1.46 2.32 1.62 ;
      RECT 8.29 1.46 8.725 1.62 ;
      RECT 8.24 1.46 8.5 1.62 ;
      RECT 8.565 1.46 9 1.62 ;
      RECT 8.84 1.46 9.275 1.62 ;
      RECT 9.115 1.46 9.275 1.96 ;
      RECT 9.93 1.46 10.365 1.62 ;
      RECT 10.205 1.46 10.365 1.96 ;
      RECT 0.195 1.8 0.355 2.3 ;
      RECT 1.285 1.8 1.445 2.3 ;
      RECT 9.115 1.8 9.275 2.3 ;
      RECT 10.205 1.8 10.365 2.3 ;
      RECT 0.195 2.14 0.63 2.3 ;
      RECT 1.285 2.14 1.445 2.64 ;
      RECT 1.22 2.115 1.51 2.325 ;
      RECT 9.115 2.14 9.275 2.64 ;
      RECT 9.05 2.115 9.34 2.325 ;
      RECT 9.93 2.14 10.365 2.3 ;
      RECT 0.195 2.48 0.63 2.64 ;
      RECT 0.195 2.48 0.355 2.98 ;
      RECT 0.47 2.48 0.935 2.64 ;
      RECT 0.775 2.48 1.445 2.64 ;
      RECT 1.835 2.48 1.995 2.98 ;
      RECT 8.565 2.48 8.725 2.98 ;
      RECT 9.115 2.48 9.785 2.64 ;
      RECT 9.625 2.48 10.09 2.64 ;
      RECT 9.93 2.48 10.365 2.64 ;
      RECT 10.205 2.48 10.365 2.98 ;
      RECT 0.195 2.82 0.355 3.32 ;
      RECT 1.835 2.82 1.995 3.32 ;
      RECT 2.935 2.82 3.095 3.32 ;
      RECT 7.465 2.82 7.625 3.32 ;
      RECT 8.565 2.82 8.725 3.32 ;
      RECT 10.205 2.82 10.365 3.32 ;
      RECT 1.835 3.16 2.27 3.32 ;
      RECT 2.11 3.16 2.545 3.32 ;
      RECT 2.385 3.16 2.82 3.32 ;
      RECT 2.66 3.16 3.095 3.32 ;
      RECT 7.465 3.16 7.9 3.32 ;
      RECT 7.74 3.16 8.175 3.32 ;
      RECT 8.015 3.16 8.45 3.32 ;
      RECT 8.29 3.16 8.725 3.32 ;
      RECT 0.355 2.48 0.47 2.64 ;
      RECT 0.63 2.48 0.775 2.64 ;
      RECT 0.775 0.6 0.935 0.755 ;
      RECT 1.22 2.325 1.445 2.48 ;
      RECT 1.285 1.96 1.445 2.115 ;
      RECT 1.285 2.325 1.445 2.48 ;
      RECT 1.445 1.12 1.56 1.28 ;
      RECT 1.445 1.46 1.56 1.62 ;
      RECT 1.72 1.12 1.835 1.28 ;
      RECT 1.72 1.46 1.835 1.62 ;
      RECT 1.995 1.12 2.11 1.28 ;
      RECT 1.995 1.46 2.06 1.62 ;
      RECT 1.995 1.46 2.11 1.62 ;
      RECT 1.995 3.16 2.11 3.32 ;
      RECT 2.27 1.12 2.385 1.28 ;
      RECT 2.27 3.16 2.385 3.32 ;
      RECT 2.545 3.16 2.66 3.32 ;
      RECT 2.545 0.44 2.66 0.6 ;
      RECT 2.82 0.44 2.935 0.6 ;
      RECT 2.82 3.16 2.935 3.32 ;
      RECT 3.095 0.44 3.21 0.6 ;
      RECT 3.37 0.44 3.485 0.6 ;
      RECT 7.075 0.44 7.19 0.6 ;
      RECT 7.35 0.44 7.465 0.6 ;
      RECT 7.625 0.44 7.74 0.6 ;
      RECT 7.625 3.16 7.74 3.32 ;
      RECT 7.9 0.44 8.015 0.6 ;
      RECT 7.9 3.16 8.015 3.32 ;
      RECT 8.175 3.16 8.29 3.32 ;
      RECT 8.175 1.12 8.29 1.28 ;
      RECT 8.45 1.12 8.565 1.28 ;
      RECT 8.45 3.16 8.565 3.32 ;
      RECT 8.5 1.46 8.565 1.62 ;
      RECT 8.45 1.46 8.565 1.62 ;
      RECT 8.725 1.12 8.84 1.28 ;
      RECT 8.725 1.46 8.84 1.62 ;
      RECT 9 1.12 9.115 1.28 ;
      RECT 9 1.46 9.115 1.62 ;
      RECT 9.115 1.96 9.275 2.115 ;
      RECT 9.115 2.325 9.275 2.48 ;
      RECT 9.115 2.325 9.34 2.48 ;
      RECT 9.785 2.48 9.93 2.64 ;
      RECT 9.625 0.6 9.785 0.755 ;
      RECT 10.09 2.48 10.205 2.64 ;
    LAYER Via1 ;
      RECT 0.76 0.765 0.95 0.955 ;
      RECT 9.61 0.765 9.8 0.955 ;
      RECT 0.76 1.445 0.95 1.635 ;
      RECT 9.61 1.445 9.8 1.635 ;
      RECT 2.92 1.785 3.11 1.975 ;
      RECT 4.345 1.785 4.535 1.975 ;
      RECT 6.025 1.785 6.215 1.975 ;
      RECT 7.45 1.785 7.64 1.975 ;
      RECT 1.27 2.125 1.46 2.315 ;
      RECT 9.1 2.125 9.29 2.315 ;
      RECT 4.105 2.805 4.295 2.995 ;
      RECT 6.265 2.805 6.455 2.995 ;
    LAYER Metal2 ;
      RECT 0.755 0.76 1.465 0.96 ;
      RECT 0.71 0.76 1 0.96 ;
      RECT 1.265 0.76 1.465 1.3 ;
      RECT 9.095 0.76 9.805 0.96 ;
      RECT 9.095 0.76 9.295 1.3 ;
      RECT 9.56 0.76 9.85 0.96 ;
      RECT 1.265 1.1 1.465 1.64 ;
      RECT 9.095 1.1 9.295 1.64 ;
      RECT 0.755 1.44 0.955 1.98 ;
      RECT 0.71 1.44 1 1.64 ;
      RECT 1.265 1.44 1.465 1.98 ;
      RECT 9.095 1.44 9.295 1.98 ;
      RECT 9.605 1.44 9.805 1.98 ;
      RECT 9.56 1.44 9.85 1.64 ;
      RECT 0.755 1.78 0.955 2.32 ;
      RECT 1.265 1.78 1.465 2.32 ;
      RECT 2.915 1.78 3.39 1.98 ;
      RECT 2.87 1.78 3.16 1.98 ;
      RECT 3.19 1.78 3.665 1.98 ;
      RECT 3.465 1.78 4.06 1.98 ;
      RECT 3.86 1.78 4.3 1.98 ;
      RECT 4.1 1.78 4.54 1.98 ;
      RECT 4.295 1.78 4.585 1.98 ;
      RECT 6.02 1.78 6.46 1.98 ;
      RECT 5.975 1.78 6.265 1.98 ;
      RECT 6.26 1.78 6.7 1.98 ;
      RECT 6.5 1.78 7.095 1.98 ;
      RECT 6.895 1.78 7.37 1.98 ;
      RECT 7.17 1.78 7.645 1.98 ;
      RECT 7.4 1.78 7.69 1.98 ;
      RECT 9.095 1.78 9.295 2.32 ;
      RECT 9.605 1.78 9.805 2.32 ;
      RECT 0.755 2.12 0.955 2.66 ;
      RECT 1.22 2.12 1.51 2.32 ;
      RECT 9.05 2.12 9.34 2.32 ;
      RECT 9.605 2.12 9.805 2.66 ;
      RECT 0.755 2.46 0.955 3 ;
      RECT 9.605 2.46 9.805 3 ;
      RECT 0.755 2.8 1.465 3 ;
      RECT 1.265 2.8 1.74 3 ;
      RECT 1.54 2.8 2.015 3 ;
      RECT 1.815 2.8 2.29 3 ;
      RECT 2.09 2.8 2.565 3 ;
      RECT 2.365 2.8 2.84 3 ;
      RECT 2.64 2.8 3.115 3 ;
      RECT 2.915 2.8 3.39 3 ;
      RECT 3.19 2.8 3.665 3 ;
      RECT 3.465 2.8 4.06 3 ;
      RECT 3.86 2.8 4.3 3 ;
      RECT 4.055 2.8 4.345 3 ;
      RECT 6.26 2.8 6.7 3 ;
      RECT 6.215 2.8 6.505 3 ;
      RECT 6.5 2.8 7.095 3 ;
      RECT 6.895 2.8 7.37 3 ;
      RECT 7.17 2.8 7.645 3 ;
      RECT 7.445 2.8 7.92 3 ;
      RECT 7.72 2.8 8.195 3 ;
      RECT 7.995 2.8 8.47 3 ;
      RECT 8.27 2.8 8.745 3 ;
      RECT 8.545 2.8 9.02 3 ;
      RECT 8.82 2.8 9.295 3 ;
      RECT 9.095 2.8 9.805 3 ;
      RECT 0.755 1.64 0.955 1.78 ;
      RECT 0.755 1.98 0.955 2.12 ;
      RECT 0.755 2.32 0.955 2.46 ;
      RECT 0.755 2.66 0.955 2.8 ;
      RECT 1.265 0.96 1.465 1.1 ;
      RECT 1.465 2.8 1.54 3 ;
      RECT 1.265 1.98 1.465 2.12 ;
      RECT 1.265 1.3 1.465 1.44 ;
      RECT 1.265 1.64 1.465 1.78 ;
      RECT 1.74 2.8 1.815 3 ;
      RECT 2.015 2.8 2.09 3 ;
      RECT 2.29 2.8 2.365 3 ;
      RECT 2.565 2.8 2.64 3 ;
      RECT 2.84 2.8 2.915 3 ;
      RECT 3.115 2.8 3.19 3 ;
      RECT 3.16 1.78 3.19 1.98 ;
      RECT 3.115 1.78 3.19 1.98 ;
      RECT 3.39 1.78 3.465 1.98 ;
      RECT 3.39 2.8 3.465 3 ;
      RECT 3.665 1.78 3.86 1.98 ;
      RECT 3.665 2.8 3.86 3 ;
      RECT 4.06 1.78 4.1 1.98 ;
      RECT 4.06 2.8 4.1 3 ;
      RECT 4.3 1.78 4.34 1.98 ;
      RECT 6.22 1.78 6.26 1.98 ;
      RECT 6.46 1.78 6.5 1.98 ;
      RECT 6.46 2.8 6.5 3 ;
      RECT 6.7 1.78 6.895 1.98 ;
      RECT 6.7 2.8 6.895 3 ;
      RECT 7.095 1.78 7.17 1.98 ;
      RECT 7.095 2.8 7.17 3 ;
      RECT 7.37 1.78 7.4 1.98 ;
      RECT 7.37 1.78 7.445 1.98 ;
      RECT 7.37 2.8 7.445 3 ;
      RECT 7.645 2.8 7.72 3 ;
      RECT 7.92 2.8 7.995 3 ;
      RECT 8.195 2.8 8.27 3 ;
      RECT 8.47 2.8 8.545 3 ;
      RECT 8.745 2.8 8.82 3 ;
      RECT 9.02 2.8 9.095 3 ;
      RECT 9.095 1.98 9.295 2.12 ;
      RECT 9.095 0.96 9.295 1.1 ;
      RECT 9.095 1.3 9.295 1.44 ;
      RECT 9.095 1.64 9.295 1.78 ;
      RECT 9.605 2.66 9.805 2.8 ;
      RECT 9.605 1.64 9.805 1.78 ;
      RECT 9.605 1.98 9.805 2.12 ;
      RECT 9.605 2.32 9.805 2.46 ;
  END
END gec_arbiter_switch_1

END LIBRARY
