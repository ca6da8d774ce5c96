VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO LEDRENC
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN LEDRENC 0 0 ;
  SIZE 35.52 BY 5.88 ;
  SYMMETRY X Y ;
  SITE cilt_hv ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.00 -0.24 35.52 0.24 ;
        RECT 4.565 0.00 4.825 0.61 ;
        RECT 5.905 0.00 6.165 0.76 ;
        RECT 11.395 0.00 11.655 0.76 ;
        RECT 15.175 0.00 15.435 0.76 ;
        RECT 17.345 0.00 17.605 0.76 ;
        RECT 19.515 0.00 19.775 0.76 ;
        RECT 21.635 0.00 21.895 0.76 ;
        RECT 26.355 0.00 26.615 0.76 ;
        RECT 29.355 0.00 29.615 0.76 ;
        RECT 30.695 0.00 30.955 0.61 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.00 5.64 35.52 6.12 ;
        RECT 4.565 4.99 4.825 5.88 ;
        RECT 5.905 4.09 6.165 5.88 ;
        RECT 8.075 4.09 8.335 5.88 ;
        RECT 12.225 4.09 12.485 5.88 ;
        RECT 15.175 4.09 15.435 5.88 ;
        RECT 17.345 4.09 17.605 5.88 ;
        RECT 19.515 4.09 19.775 5.88 ;
        RECT 23.165 4.09 23.425 5.88 ;
        RECT 29.355 4.09 29.615 5.88 ;
        RECT 30.695 4.99 30.955 5.88 ;
    END
  END VDD
  PIN Z1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.075 0.60 5.335 0.95 ;
        RECT 5.075 4.09 5.335 5.15 ;
        RECT 2.375 1.60 22.31 1.76 ;
        RECT 5.06 1.575 5.35 1.785 ;
        RECT 5.075 1.60 5.335 5.15 ;
    END
  END Z1
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.66 2.86 23.01 3.02 ;
    END
  END D
  PIN RN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.49 3.28 17.19 3.44 ;
    END
  END RN
  PIN P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 10.98 2.44 26.20 2.60 ;
    END
  END P
  PIN Z0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 30.185 0.60 30.445 0.95 ;
        RECT 30.185 4.09 30.445 5.15 ;
        RECT 11.81 1.18 33.145 1.34 ;
        RECT 30.185 0.60 30.445 1.34 ;
        RECT 30.17 1.155 30.46 1.365 ;
    END
  END Z0
  OBS
    LAYER Metal1 ;
        RECT 0.185 0.45 0.445 0.80 ;
        RECT 0.185 4.80 0.445 5.15 ;
        RECT 7.245 0.60 7.505 0.95 ;
        RECT 8.905 4.09 9.165 5.15 ;
        RECT 0.17 1.18 9.18 1.34 ;
        RECT 0.185 0.45 0.445 1.34 ;
        RECT 0.185 1.18 0.445 5.15 ;
        RECT 7.245 0.60 7.505 1.34 ;
        RECT 8.89 1.155 9.18 1.365 ;
        RECT 6.735 0.60 6.995 0.95 ;
        RECT 6.735 4.09 6.995 5.15 ;
        RECT 6.72 2.02 9.58 2.18 ;
        RECT 6.72 1.995 7.01 2.205 ;
        RECT 6.735 2.02 6.995 5.15 ;
        RECT 9.735 0.60 9.995 0.95 ;
        RECT 13.055 0.60 13.315 0.95 ;
        RECT 10.565 4.09 10.825 5.15 ;
        RECT 13.835 4.09 14.095 5.15 ;
        RECT 14.345 0.60 14.605 0.95 ;
        RECT 14.345 4.09 14.605 5.15 ;
        RECT 10.15 2.02 14.62 2.18 ;
        RECT 14.33 1.995 14.62 2.205 ;
        RECT 14.33 1.995 14.62 2.205 ;
        RECT 16.005 0.60 16.265 0.95 ;
        RECT 16.005 4.09 16.265 5.15 ;
        RECT 12.64 3.70 16.28 3.86 ;
        RECT 15.99 3.675 16.28 3.885 ;
        RECT 16.005 3.70 16.265 5.15 ;
        RECT 16.515 0.60 16.775 0.95 ;
        RECT 16.515 4.09 16.775 5.15 ;
        RECT 16.50 3.70 27.03 3.86 ;
        RECT 16.50 3.675 16.79 3.885 ;
        RECT 16.515 3.70 16.775 5.15 ;
        RECT 18.175 0.60 18.435 0.95 ;
        RECT 18.175 4.09 18.435 5.15 ;
        RECT 18.16 2.02 25.37 2.18 ;
        RECT 18.16 1.995 18.45 2.205 ;
        RECT 18.16 1.995 18.45 2.205 ;
        RECT 18.685 0.60 18.945 0.95 ;
        RECT 18.685 4.09 18.945 5.15 ;
        RECT 18.67 3.28 24.67 3.44 ;
        RECT 18.67 3.255 18.96 3.465 ;
        RECT 18.67 3.255 18.96 3.465 ;
        RECT 20.345 0.60 20.605 0.95 ;
        RECT 20.345 4.09 20.605 5.15 ;
        RECT 23.565 2.78 23.855 3.10 ;
        RECT 23.995 0.60 24.255 0.95 ;
        RECT 28.015 0.60 28.275 0.95 ;
        RECT 23.98 1.60 28.29 1.76 ;
        RECT 23.98 1.575 24.27 1.785 ;
        RECT 28.00 1.575 28.29 1.785 ;
        RECT 27.185 0.60 27.445 0.95 ;
        RECT 27.185 4.09 27.445 5.15 ;
        RECT 35.075 0.45 35.335 0.80 ;
        RECT 35.075 4.80 35.335 5.15 ;
        RECT 27.17 2.02 35.35 2.18 ;
        RECT 27.17 1.995 27.46 2.205 ;
        RECT 27.17 1.995 27.46 2.205 ;
        RECT 35.075 0.45 35.335 2.18 ;
        RECT 35.075 2.02 35.335 5.15 ;
        RECT 20.855 4.09 21.115 5.15 ;
        RECT 25.525 4.09 25.785 5.15 ;
        RECT 28.525 0.60 28.785 0.95 ;
        RECT 28.525 4.09 28.785 5.15 ;
        RECT 25.94 3.28 28.80 3.44 ;
        RECT 28.51 3.255 28.80 3.465 ;
        RECT 28.525 3.28 28.785 5.15 ;
    LAYER Metal2 ;
        RECT 8.935 1.16 9.135 4.38 ;
        RECT 8.89 1.16 9.18 1.36 ;
        RECT 5.105 0.66 5.305 1.78 ;
        RECT 5.06 1.58 5.35 1.78 ;
        RECT 6.765 0.66 6.965 2.20 ;
        RECT 6.72 2.00 7.01 2.20 ;
        RECT 9.72 1.16 13.33 1.36 ;
        RECT 9.765 0.64 9.965 1.36 ;
        RECT 13.085 0.64 13.285 1.36 ;
        RECT 10.55 3.68 14.11 3.88 ;
        RECT 10.595 3.68 10.795 4.40 ;
        RECT 13.865 3.68 14.065 4.40 ;
        RECT 14.375 0.66 14.575 2.20 ;
        RECT 14.33 2.00 14.62 2.20 ;
        RECT 14.375 2.00 14.575 4.38 ;
        RECT 14.33 2.00 14.62 2.20 ;
        RECT 30.215 1.16 30.415 4.38 ;
        RECT 30.17 1.16 30.46 1.36 ;
        RECT 16.035 0.66 16.235 3.88 ;
        RECT 15.99 3.68 16.28 3.88 ;
        RECT 16.545 0.66 16.745 3.88 ;
        RECT 16.50 3.68 16.79 3.88 ;
        RECT 18.205 0.66 18.405 2.20 ;
        RECT 18.16 2.00 18.45 2.20 ;
        RECT 18.205 2.00 18.405 4.38 ;
        RECT 18.16 2.00 18.45 2.20 ;
        RECT 18.715 0.66 18.915 3.46 ;
        RECT 18.67 3.26 18.96 3.46 ;
        RECT 18.715 3.26 18.915 4.38 ;
        RECT 18.67 3.26 18.96 3.46 ;
        RECT 20.33 2.84 23.855 3.04 ;
        RECT 20.375 0.66 20.575 3.04 ;
        RECT 20.375 2.84 20.575 4.38 ;
        RECT 24.025 0.66 24.225 1.78 ;
        RECT 23.98 1.58 24.27 1.78 ;
        RECT 28.045 0.66 28.245 1.78 ;
        RECT 28.00 1.58 28.29 1.78 ;
        RECT 27.215 0.66 27.415 2.20 ;
        RECT 27.17 2.00 27.46 2.20 ;
        RECT 27.215 2.00 27.415 4.38 ;
        RECT 27.17 2.00 27.46 2.20 ;
        RECT 20.84 3.68 25.80 3.88 ;
        RECT 20.885 3.68 21.085 4.40 ;
        RECT 25.555 3.68 25.755 4.40 ;
        RECT 28.555 0.66 28.755 3.46 ;
        RECT 28.51 3.26 28.80 3.46 ;
  END
END LEDRENC

END LIBRARY
