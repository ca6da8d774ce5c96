VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO LEDRLATR
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN LEDRLATR 0 0 ;
  SIZE 37.44 BY 5.88 ;
  SYMMETRY X Y ;
  SITE cilt_hv ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.00 -0.24 37.44 0.24 ;
        RECT 0.255 0.00 0.515 0.76 ;
        RECT 4.035 0.00 4.295 0.61 ;
        RECT 5.375 0.00 5.635 0.61 ;
        RECT 13.105 0.00 13.365 0.76 ;
        RECT 17.505 0.00 17.765 0.76 ;
        RECT 19.675 0.00 19.935 0.76 ;
        RECT 24.075 0.00 24.335 0.76 ;
        RECT 31.805 0.00 32.065 0.61 ;
        RECT 33.145 0.00 33.405 0.61 ;
        RECT 36.925 0.00 37.185 0.76 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.00 5.64 37.44 6.12 ;
        RECT 2.695 4.49 2.955 5.88 ;
        RECT 4.035 4.49 4.295 5.88 ;
        RECT 5.375 4.99 5.635 5.88 ;
        RECT 12.275 4.49 12.535 5.88 ;
        RECT 17.505 4.49 17.765 5.88 ;
        RECT 19.675 4.49 19.935 5.88 ;
        RECT 24.905 4.49 25.165 5.88 ;
        RECT 31.805 4.99 32.065 5.88 ;
        RECT 33.145 4.49 33.405 5.88 ;
        RECT 34.485 4.49 34.745 5.88 ;
    END
  END VDD
  PIN T0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.38 1.18 1.945 1.34 ;
    END
  END T0
  PIN RN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.305 1.18 35.135 1.34 ;
    END
  END RN
  PIN Q0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.205 0.45 3.465 0.80 ;
        RECT 4.865 0.45 5.125 0.80 ;
        RECT 3.205 4.49 3.465 5.15 ;
        RECT 4.865 4.49 5.125 5.15 ;
        RECT 3.19 2.02 7.325 2.18 ;
        RECT 3.19 1.995 3.48 2.205 ;
        RECT 4.85 1.995 5.14 2.205 ;
        RECT 3.19 1.995 3.48 2.205 ;
        RECT 4.85 1.995 5.14 2.205 ;
    END
  END Q0
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 10.46 2.02 26.98 2.18 ;
    END
  END S
  PIN D0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 11.86 2.86 23.22 3.02 ;
    END
  END D0
  PIN D1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 14.22 3.28 25.58 3.44 ;
    END
  END D1
  PIN Q1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 32.315 0.45 32.575 0.80 ;
        RECT 33.975 0.45 34.235 0.80 ;
        RECT 32.315 4.49 32.575 5.15 ;
        RECT 33.975 4.49 34.235 5.15 ;
        RECT 30.115 2.02 34.25 2.18 ;
        RECT 32.30 1.995 32.59 2.205 ;
        RECT 33.96 1.995 34.25 2.205 ;
        RECT 32.30 1.995 32.59 2.205 ;
        RECT 33.96 1.995 34.25 2.205 ;
    END
  END Q1
  PIN T1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 35.495 1.18 36.06 1.34 ;
    END
  END T1
  OBS
    LAYER Metal1 ;
        RECT 1.915 0.60 2.175 0.95 ;
        RECT 1.085 4.49 1.345 5.15 ;
        RECT 8.755 0.45 9.015 0.80 ;
        RECT 8.755 4.80 9.015 5.15 ;
        RECT 10.045 0.60 10.305 0.95 ;
        RECT 16.165 0.60 16.425 0.95 ;
        RECT 9.265 4.49 9.525 5.15 ;
        RECT 15.335 4.49 15.595 5.15 ;
        RECT 1.07 1.60 16.44 1.76 ;
        RECT 1.90 1.575 2.19 1.785 ;
        RECT 1.07 1.575 1.36 1.785 ;
        RECT 8.74 1.575 9.03 1.785 ;
        RECT 8.74 1.575 9.03 1.785 ;
        RECT 10.03 1.575 10.32 1.785 ;
        RECT 16.15 1.575 16.44 1.785 ;
        RECT 9.25 1.575 9.54 1.785 ;
        RECT 15.32 1.575 15.61 1.785 ;
        RECT 16.675 0.60 16.935 0.95 ;
        RECT 16.675 4.49 16.935 5.15 ;
        RECT 11.16 3.70 16.95 3.86 ;
        RECT 16.66 3.675 16.95 3.885 ;
        RECT 16.66 3.675 16.95 3.885 ;
        RECT 18.335 0.60 18.595 0.95 ;
        RECT 18.335 4.49 18.595 5.15 ;
        RECT 12.69 2.44 24.75 2.60 ;
        RECT 18.32 2.415 18.61 2.625 ;
        RECT 18.32 2.415 18.61 2.625 ;
        RECT 18.845 0.60 19.105 0.95 ;
        RECT 18.845 4.49 19.105 5.15 ;
        RECT 0.67 4.12 36.77 4.28 ;
        RECT 18.83 4.095 19.12 4.305 ;
        RECT 18.845 4.12 19.105 5.15 ;
        RECT 20.505 0.60 20.765 0.95 ;
        RECT 20.505 4.49 20.765 5.15 ;
        RECT 20.49 3.70 26.28 3.86 ;
        RECT 20.49 3.675 20.78 3.885 ;
        RECT 20.49 3.675 20.78 3.885 ;
        RECT 21.015 0.60 21.275 0.95 ;
        RECT 27.135 0.60 27.395 0.95 ;
        RECT 21.845 4.49 22.105 5.15 ;
        RECT 27.915 4.49 28.175 5.15 ;
        RECT 28.425 0.45 28.685 0.80 ;
        RECT 28.425 4.80 28.685 5.15 ;
        RECT 35.265 0.60 35.525 0.95 ;
        RECT 36.095 4.49 36.355 5.15 ;
        RECT 21.00 1.60 36.37 1.76 ;
        RECT 21.00 1.575 21.29 1.785 ;
        RECT 27.12 1.575 27.41 1.785 ;
        RECT 21.83 1.575 22.12 1.785 ;
        RECT 27.90 1.575 28.19 1.785 ;
        RECT 28.41 1.575 28.70 1.785 ;
        RECT 28.41 1.575 28.70 1.785 ;
        RECT 35.25 1.575 35.54 1.785 ;
        RECT 36.08 1.575 36.37 1.785 ;
    LAYER Metal2 ;
        RECT 1.945 0.66 2.145 1.78 ;
        RECT 1.90 1.58 2.19 1.78 ;
        RECT 1.115 1.58 1.315 4.78 ;
        RECT 1.07 1.58 1.36 1.78 ;
        RECT 8.785 0.51 8.985 1.78 ;
        RECT 8.74 1.58 9.03 1.78 ;
        RECT 8.785 1.58 8.985 5.09 ;
        RECT 8.74 1.58 9.03 1.78 ;
        RECT 10.075 0.66 10.275 1.78 ;
        RECT 10.03 1.58 10.32 1.78 ;
        RECT 16.195 0.66 16.395 1.78 ;
        RECT 16.15 1.58 16.44 1.78 ;
        RECT 9.295 1.58 9.495 4.78 ;
        RECT 9.25 1.58 9.54 1.78 ;
        RECT 15.365 1.58 15.565 4.78 ;
        RECT 15.32 1.58 15.61 1.78 ;
        RECT 18.875 0.66 19.075 4.30 ;
        RECT 18.83 4.10 19.12 4.30 ;
        RECT 3.235 0.51 3.435 2.20 ;
        RECT 3.19 2.00 3.48 2.20 ;
        RECT 4.895 0.51 5.095 2.20 ;
        RECT 4.85 2.00 5.14 2.20 ;
        RECT 3.235 2.00 3.435 4.78 ;
        RECT 3.19 2.00 3.48 2.20 ;
        RECT 4.895 2.00 5.095 4.78 ;
        RECT 4.85 2.00 5.14 2.20 ;
        RECT 16.705 0.66 16.905 3.88 ;
        RECT 16.66 3.68 16.95 3.88 ;
        RECT 16.705 3.68 16.905 4.78 ;
        RECT 16.66 3.68 16.95 3.88 ;
        RECT 18.365 0.66 18.565 2.62 ;
        RECT 18.32 2.42 18.61 2.62 ;
        RECT 18.365 2.42 18.565 4.78 ;
        RECT 18.32 2.42 18.61 2.62 ;
        RECT 20.535 0.66 20.735 3.88 ;
        RECT 20.49 3.68 20.78 3.88 ;
        RECT 20.535 3.68 20.735 4.78 ;
        RECT 20.49 3.68 20.78 3.88 ;
        RECT 21.045 0.66 21.245 1.78 ;
        RECT 21.00 1.58 21.29 1.78 ;
        RECT 27.165 0.66 27.365 1.78 ;
        RECT 27.12 1.58 27.41 1.78 ;
        RECT 21.875 1.58 22.075 4.78 ;
        RECT 21.83 1.58 22.12 1.78 ;
        RECT 27.945 1.58 28.145 4.78 ;
        RECT 27.90 1.58 28.19 1.78 ;
        RECT 28.455 0.51 28.655 1.78 ;
        RECT 28.41 1.58 28.70 1.78 ;
        RECT 28.455 1.58 28.655 5.09 ;
        RECT 28.41 1.58 28.70 1.78 ;
        RECT 35.295 0.66 35.495 1.78 ;
        RECT 35.25 1.58 35.54 1.78 ;
        RECT 36.125 1.58 36.325 4.78 ;
        RECT 36.08 1.58 36.37 1.78 ;
        RECT 32.345 0.51 32.545 2.20 ;
        RECT 32.30 2.00 32.59 2.20 ;
        RECT 34.005 0.51 34.205 2.20 ;
        RECT 33.96 2.00 34.25 2.20 ;
        RECT 32.345 2.00 32.545 4.78 ;
        RECT 32.30 2.00 32.59 2.20 ;
        RECT 34.005 2.00 34.205 4.78 ;
        RECT 33.96 2.00 34.25 2.20 ;
  END
END LEDRLATR

END LIBRARY
