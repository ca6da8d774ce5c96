VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO LEDRENC
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN LEDRENC 0 0 ;
  SIZE 31.68 BY 5.88 ;
  SYMMETRY X Y ;
  SITE cilt_hv ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.00 -0.24 31.68 0.24 ;
        RECT 2.645 0.00 2.905 0.61 ;
        RECT 3.985 0.00 4.245 0.76 ;
        RECT 9.475 0.00 9.735 0.76 ;
        RECT 13.255 0.00 13.515 0.76 ;
        RECT 15.425 0.00 15.685 0.76 ;
        RECT 17.595 0.00 17.855 0.76 ;
        RECT 19.715 0.00 19.975 0.76 ;
        RECT 24.435 0.00 24.695 0.76 ;
        RECT 27.435 0.00 27.695 0.76 ;
        RECT 28.775 0.00 29.035 0.61 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.00 5.64 31.68 6.12 ;
        RECT 2.645 4.99 2.905 5.88 ;
        RECT 3.985 4.49 4.245 5.88 ;
        RECT 6.155 4.49 6.415 5.88 ;
        RECT 10.305 4.49 10.565 5.88 ;
        RECT 13.255 4.49 13.515 5.88 ;
        RECT 15.425 4.49 15.685 5.88 ;
        RECT 17.595 4.49 17.855 5.88 ;
        RECT 21.245 4.49 21.505 5.88 ;
        RECT 27.435 4.49 27.695 5.88 ;
        RECT 28.775 4.99 29.035 5.88 ;
    END
  END VDD
  PIN Z1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.155 0.60 3.415 0.95 ;
        RECT 3.155 4.49 3.415 5.15 ;
        RECT 1.455 1.60 20.39 1.76 ;
        RECT 3.14 1.575 3.43 1.785 ;
        RECT 3.155 1.60 3.415 5.15 ;
    END
  END Z1
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.74 2.86 21.09 3.02 ;
    END
  END D
  PIN RN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.57 3.28 15.27 3.44 ;
    END
  END RN
  PIN P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 9.06 2.44 24.28 2.60 ;
    END
  END P
  PIN Z0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 28.265 0.60 28.525 0.95 ;
        RECT 28.265 4.49 28.525 5.15 ;
        RECT 9.89 1.18 30.225 1.34 ;
        RECT 28.265 0.60 28.525 1.34 ;
        RECT 28.25 1.155 28.54 1.365 ;
    END
  END Z0
  OBS
    LAYER Metal1 ;
        RECT 0.265 0.45 0.525 0.80 ;
        RECT 0.265 4.80 0.525 5.15 ;
        RECT 5.325 0.60 5.585 0.95 ;
        RECT 6.985 4.49 7.245 5.15 ;
        RECT 0.25 1.18 7.26 1.34 ;
        RECT 0.265 0.45 0.525 1.34 ;
        RECT 0.265 1.18 0.525 5.15 ;
        RECT 5.325 0.60 5.585 1.34 ;
        RECT 6.97 1.155 7.26 1.365 ;
        RECT 4.815 0.60 5.075 0.95 ;
        RECT 4.815 4.49 5.075 5.15 ;
        RECT 4.80 2.02 7.66 2.18 ;
        RECT 4.80 1.995 5.09 2.205 ;
        RECT 4.815 2.02 5.075 5.15 ;
        RECT 7.815 0.60 8.075 0.95 ;
        RECT 11.135 0.60 11.395 0.95 ;
        RECT 8.645 4.49 8.905 5.15 ;
        RECT 11.915 4.49 12.175 5.15 ;
        RECT 12.425 0.60 12.685 0.95 ;
        RECT 12.425 4.49 12.685 5.15 ;
        RECT 8.23 2.02 12.70 2.18 ;
        RECT 12.41 1.995 12.70 2.205 ;
        RECT 12.41 1.995 12.70 2.205 ;
        RECT 14.085 0.60 14.345 0.95 ;
        RECT 14.085 4.49 14.345 5.15 ;
        RECT 10.72 3.70 14.36 3.86 ;
        RECT 14.07 3.675 14.36 3.885 ;
        RECT 14.085 3.70 14.345 5.15 ;
        RECT 14.595 0.60 14.855 0.95 ;
        RECT 14.595 4.49 14.855 5.15 ;
        RECT 14.58 2.02 25.11 2.18 ;
        RECT 14.58 1.995 14.87 2.205 ;
        RECT 14.58 1.995 14.87 2.205 ;
        RECT 16.255 0.60 16.515 0.95 ;
        RECT 16.255 4.49 16.515 5.15 ;
        RECT 16.24 3.28 23.45 3.44 ;
        RECT 16.24 3.255 16.53 3.465 ;
        RECT 16.255 3.28 16.515 5.15 ;
        RECT 16.765 0.60 17.025 0.95 ;
        RECT 16.765 4.49 17.025 5.15 ;
        RECT 16.75 3.70 22.75 3.86 ;
        RECT 16.75 3.675 17.04 3.885 ;
        RECT 16.765 3.70 17.025 5.15 ;
        RECT 18.425 0.60 18.685 0.95 ;
        RECT 18.425 4.49 18.685 5.15 ;
        RECT 18.41 4.12 21.92 4.28 ;
        RECT 18.41 4.095 18.70 4.305 ;
        RECT 18.425 4.12 18.685 5.15 ;
        RECT 22.075 0.60 22.335 0.95 ;
        RECT 26.095 0.60 26.355 0.95 ;
        RECT 22.06 2.86 26.37 3.02 ;
        RECT 22.06 2.835 22.35 3.045 ;
        RECT 26.08 2.835 26.37 3.045 ;
        RECT 25.265 0.60 25.525 0.95 ;
        RECT 25.265 4.49 25.525 5.15 ;
        RECT 31.155 0.45 31.415 0.80 ;
        RECT 31.155 4.80 31.415 5.15 ;
        RECT 25.25 1.60 31.43 1.76 ;
        RECT 25.25 1.575 25.54 1.785 ;
        RECT 25.25 1.575 25.54 1.785 ;
        RECT 31.155 0.45 31.415 1.76 ;
        RECT 31.155 1.60 31.415 5.15 ;
        RECT 18.935 4.49 19.195 5.15 ;
        RECT 23.605 4.49 23.865 5.15 ;
        RECT 26.605 0.60 26.865 0.95 ;
        RECT 26.605 4.49 26.865 5.15 ;
        RECT 24.02 3.28 26.88 3.44 ;
        RECT 26.59 3.255 26.88 3.465 ;
        RECT 26.605 3.28 26.865 5.15 ;
    LAYER Metal2 ;
        RECT 7.015 1.16 7.215 4.78 ;
        RECT 6.97 1.16 7.26 1.36 ;
        RECT 3.185 0.66 3.385 1.78 ;
        RECT 3.14 1.58 3.43 1.78 ;
        RECT 4.845 0.66 5.045 2.20 ;
        RECT 4.80 2.00 5.09 2.20 ;
        RECT 7.80 1.16 11.41 1.36 ;
        RECT 7.845 0.64 8.045 1.36 ;
        RECT 11.165 0.64 11.365 1.36 ;
        RECT 8.63 4.10 12.19 4.30 ;
        RECT 8.675 4.10 8.875 4.82 ;
        RECT 11.945 4.10 12.145 4.82 ;
        RECT 12.455 0.66 12.655 2.20 ;
        RECT 12.41 2.00 12.70 2.20 ;
        RECT 12.455 2.00 12.655 4.78 ;
        RECT 12.41 2.00 12.70 2.20 ;
        RECT 28.295 1.16 28.495 4.78 ;
        RECT 28.25 1.16 28.54 1.36 ;
        RECT 14.115 0.66 14.315 3.88 ;
        RECT 14.07 3.68 14.36 3.88 ;
        RECT 14.625 0.66 14.825 2.20 ;
        RECT 14.58 2.00 14.87 2.20 ;
        RECT 14.625 2.00 14.825 4.78 ;
        RECT 14.58 2.00 14.87 2.20 ;
        RECT 16.285 0.66 16.485 3.46 ;
        RECT 16.24 3.26 16.53 3.46 ;
        RECT 16.795 0.66 16.995 3.88 ;
        RECT 16.75 3.68 17.04 3.88 ;
        RECT 18.455 0.66 18.655 4.30 ;
        RECT 18.41 4.10 18.70 4.30 ;
        RECT 22.105 0.66 22.305 3.04 ;
        RECT 22.06 2.84 22.35 3.04 ;
        RECT 26.125 0.66 26.325 3.04 ;
        RECT 26.08 2.84 26.37 3.04 ;
        RECT 25.295 0.66 25.495 1.78 ;
        RECT 25.25 1.58 25.54 1.78 ;
        RECT 25.295 1.58 25.495 4.78 ;
        RECT 25.25 1.58 25.54 1.78 ;
        RECT 18.92 4.10 23.88 4.30 ;
        RECT 18.965 4.10 19.165 4.82 ;
        RECT 23.635 4.10 23.835 4.82 ;
        RECT 26.635 0.66 26.835 3.46 ;
        RECT 26.59 3.26 26.88 3.46 ;
  END
END LEDRENC

END LIBRARY
