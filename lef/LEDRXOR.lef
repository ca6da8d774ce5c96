VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO LEDRXOR
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN LEDRXOR 0 0 ;
  SIZE 35.04 BY 5.88 ;
  SYMMETRY X Y ;
  SITE cilt_hv ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.00 -0.24 35.04 0.24 ;
        RECT 3.575 0.00 3.835 0.61 ;
        RECT 4.915 0.00 5.175 0.61 ;
        RECT 12.525 0.00 12.785 0.76 ;
        RECT 16.305 0.00 16.565 0.76 ;
        RECT 18.475 0.00 18.735 0.76 ;
        RECT 21.475 0.00 21.735 0.76 ;
        RECT 29.865 0.00 30.125 0.61 ;
        RECT 31.205 0.00 31.465 0.61 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.00 5.64 35.04 6.12 ;
        RECT 3.575 4.99 3.835 5.88 ;
        RECT 4.915 4.49 5.175 5.88 ;
        RECT 13.355 4.49 13.615 5.88 ;
        RECT 16.305 4.49 16.565 5.88 ;
        RECT 18.475 4.49 18.735 5.88 ;
        RECT 20.645 4.49 20.905 5.88 ;
        RECT 23.915 4.49 24.175 5.88 ;
        RECT 29.865 4.49 30.125 5.88 ;
        RECT 31.205 4.99 31.465 5.88 ;
    END
  END VDD
  PIN Z1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.085 0.45 4.345 0.80 ;
        RECT 5.745 0.45 6.005 0.80 ;
        RECT 4.085 4.49 4.345 5.15 ;
        RECT 5.745 4.49 6.005 5.15 ;
        RECT 1.885 1.18 6.02 1.34 ;
        RECT 4.085 0.45 4.345 1.34 ;
        RECT 5.745 0.45 6.005 1.34 ;
        RECT 4.07 1.155 4.36 1.365 ;
        RECT 5.73 1.155 6.02 1.365 ;
    END
  END Z1
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.50 1.18 27.59 1.34 ;
    END
  END B1
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.33 2.86 21.32 3.02 ;
    END
  END A1
  PIN B0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 11.28 3.28 22.15 3.44 ;
    END
  END B0
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 13.77 1.60 28.395 1.76 ;
    END
  END A0
  PIN Z0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 29.035 0.45 29.295 0.80 ;
        RECT 30.695 0.45 30.955 0.80 ;
        RECT 29.035 4.49 29.295 5.15 ;
        RECT 30.695 4.49 30.955 5.15 ;
        RECT 29.02 1.18 33.155 1.34 ;
        RECT 29.035 0.45 29.295 1.34 ;
        RECT 30.695 0.45 30.955 1.34 ;
        RECT 29.02 1.155 29.31 1.365 ;
        RECT 30.68 1.155 30.97 1.365 ;
    END
  END Z0
  OBS
    LAYER Metal1 ;
        RECT 0.195 0.45 0.455 0.80 ;
        RECT 0.195 4.80 0.455 5.15 ;
        RECT 7.915 0.60 8.175 0.95 ;
        RECT 8.745 4.49 9.005 5.15 ;
        RECT 0.18 3.28 9.02 3.44 ;
        RECT 0.195 0.45 0.455 3.44 ;
        RECT 0.195 3.28 0.455 5.15 ;
        RECT 7.90 3.255 8.19 3.465 ;
        RECT 8.745 3.28 9.005 5.15 ;
        RECT 6.255 0.60 6.515 0.95 ;
        RECT 9.575 0.60 9.835 0.95 ;
        RECT 10.865 0.60 11.125 0.95 ;
        RECT 14.185 0.60 14.445 0.95 ;
        RECT 7.085 4.49 7.345 5.15 ;
        RECT 10.355 4.49 10.615 5.15 ;
        RECT 11.695 4.49 11.955 5.15 ;
        RECT 14.965 4.49 15.225 5.15 ;
        RECT 15.475 0.60 15.735 0.95 ;
        RECT 15.475 4.49 15.735 5.15 ;
        RECT 6.67 2.02 22.98 2.18 ;
        RECT 15.46 1.995 15.75 2.205 ;
        RECT 15.46 1.995 15.75 2.205 ;
        RECT 17.135 0.60 17.395 0.95 ;
        RECT 17.135 4.49 17.395 5.15 ;
        RECT 12.11 3.70 26.76 3.86 ;
        RECT 17.12 3.675 17.41 3.885 ;
        RECT 17.12 3.675 17.41 3.885 ;
        RECT 17.645 0.60 17.905 0.95 ;
        RECT 17.645 4.49 17.905 5.15 ;
        RECT 9.16 2.44 25.93 2.60 ;
        RECT 17.63 2.415 17.92 2.625 ;
        RECT 17.63 2.415 17.92 2.625 ;
        RECT 19.305 0.60 19.565 0.95 ;
        RECT 19.305 4.49 19.565 5.15 ;
        RECT 12.94 4.12 23.785 4.28 ;
        RECT 19.29 4.095 19.58 4.305 ;
        RECT 19.305 4.12 19.565 5.15 ;
        RECT 19.815 0.60 20.075 0.95 ;
        RECT 23.135 0.60 23.395 0.95 ;
        RECT 26.085 0.60 26.345 0.95 ;
        RECT 22.305 4.49 22.565 5.15 ;
        RECT 25.255 4.49 25.515 5.15 ;
        RECT 28.525 4.49 28.785 5.15 ;
        RECT 22.29 2.86 28.80 3.02 ;
        RECT 22.29 2.835 22.58 3.045 ;
        RECT 25.24 2.835 25.53 3.045 ;
        RECT 28.525 2.86 28.785 5.15 ;
        RECT 24.425 0.60 24.685 0.95 ;
        RECT 27.745 0.60 28.005 0.95 ;
        RECT 26.915 4.49 27.175 5.15 ;
        RECT 34.585 0.45 34.845 0.80 ;
        RECT 34.585 4.80 34.845 5.15 ;
        RECT 24.41 2.02 34.86 2.18 ;
        RECT 24.41 1.995 24.70 2.205 ;
        RECT 27.73 1.995 28.02 2.205 ;
        RECT 26.90 1.995 27.19 2.205 ;
        RECT 34.585 0.45 34.845 2.18 ;
        RECT 34.585 2.02 34.845 5.15 ;
    LAYER Metal2 ;
        RECT 7.945 0.66 8.145 3.46 ;
        RECT 7.90 3.26 8.19 3.46 ;
        RECT 4.115 1.16 4.315 4.78 ;
        RECT 4.07 1.16 4.36 1.36 ;
        RECT 5.775 1.16 5.975 4.78 ;
        RECT 5.73 1.16 6.02 1.36 ;
        RECT 6.24 3.68 14.46 3.88 ;
        RECT 6.285 0.66 6.485 3.88 ;
        RECT 9.605 0.66 9.805 3.88 ;
        RECT 10.895 0.66 11.095 3.88 ;
        RECT 14.215 0.66 14.415 3.88 ;
        RECT 7.07 4.10 15.24 4.30 ;
        RECT 7.115 4.10 7.315 4.82 ;
        RECT 10.385 4.10 10.585 4.82 ;
        RECT 11.725 4.10 11.925 4.82 ;
        RECT 14.995 4.10 15.195 4.82 ;
        RECT 15.505 0.66 15.705 2.20 ;
        RECT 15.46 2.00 15.75 2.20 ;
        RECT 15.505 2.00 15.705 4.78 ;
        RECT 15.46 2.00 15.75 2.20 ;
        RECT 17.675 0.66 17.875 2.62 ;
        RECT 17.63 2.42 17.92 2.62 ;
        RECT 17.675 2.42 17.875 4.78 ;
        RECT 17.63 2.42 17.92 2.62 ;
        RECT 17.165 0.66 17.365 3.88 ;
        RECT 17.12 3.68 17.41 3.88 ;
        RECT 17.165 3.68 17.365 4.78 ;
        RECT 17.12 3.68 17.41 3.88 ;
        RECT 19.335 0.66 19.535 4.30 ;
        RECT 19.29 4.10 19.58 4.30 ;
        RECT 19.80 2.42 26.36 2.62 ;
        RECT 19.845 0.66 20.045 2.62 ;
        RECT 23.165 0.66 23.365 2.62 ;
        RECT 26.115 0.66 26.315 2.62 ;
        RECT 22.335 2.84 22.535 4.78 ;
        RECT 22.29 2.84 22.58 3.04 ;
        RECT 25.285 2.84 25.485 4.78 ;
        RECT 25.24 2.84 25.53 3.04 ;
        RECT 24.455 0.66 24.655 2.20 ;
        RECT 24.41 2.00 24.70 2.20 ;
        RECT 27.775 0.66 27.975 2.20 ;
        RECT 27.73 2.00 28.02 2.20 ;
        RECT 26.945 2.00 27.145 4.78 ;
        RECT 26.90 2.00 27.19 2.20 ;
        RECT 29.065 1.16 29.265 4.78 ;
        RECT 29.02 1.16 29.31 1.36 ;
        RECT 30.725 1.16 30.925 4.78 ;
        RECT 30.68 1.16 30.97 1.36 ;
  END
END LEDRXOR

END LIBRARY
