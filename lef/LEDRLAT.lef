VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO LEDRLAT
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN LEDRLAT 0 0 ;
  SIZE 24.00 BY 5.88 ;
  SYMMETRY X Y ;
  SITE cilt_hv ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.00 -0.24 24.00 0.24 ;
        RECT 0.96 0.00 1.22 0.76 ;
        RECT 1.47 0.00 1.73 0.61 ;
        RECT 6.72 0.00 6.98 0.76 ;
        RECT 11.20 0.00 11.46 0.76 ;
        RECT 12.54 0.00 12.80 0.76 ;
        RECT 17.02 0.00 17.28 0.76 ;
        RECT 22.27 0.00 22.53 0.61 ;
        RECT 22.78 0.00 23.04 0.76 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.00 5.64 24.00 6.12 ;
        RECT 0.96 4.09 1.22 5.88 ;
        RECT 1.47 4.99 1.73 5.88 ;
        RECT 5.19 4.09 5.45 5.88 ;
        RECT 9.86 4.09 10.12 5.88 ;
        RECT 11.20 4.09 11.46 5.88 ;
        RECT 12.54 4.09 12.80 5.88 ;
        RECT 13.88 4.09 14.14 5.88 ;
        RECT 18.55 4.09 18.81 5.88 ;
        RECT 22.27 4.99 22.53 5.88 ;
        RECT 22.78 4.09 23.04 5.88 ;
    END
  END VDD
  PIN Q0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.13 0.60 0.39 0.95 ;
        RECT 0.13 4.09 0.39 5.15 ;
        RECT 0.115 1.18 2.92 1.34 ;
        RECT 0.13 0.60 0.39 1.34 ;
        RECT 0.115 1.155 0.405 1.365 ;
    END
  END Q0
  PIN D1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.775 1.18 17.695 1.34 ;
    END
  END D1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.605 2.02 18.395 2.18 ;
    END
  END S
  PIN D0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.305 1.60 19.225 1.76 ;
    END
  END D0
  PIN Q1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 23.61 0.60 23.87 0.95 ;
        RECT 23.61 4.09 23.87 5.15 ;
        RECT 21.08 1.18 23.885 1.34 ;
        RECT 23.61 0.60 23.87 1.34 ;
        RECT 23.595 1.155 23.885 1.365 ;
    END
  END Q1
  OBS
    LAYER Metal1 ;
        RECT 3.85 0.45 4.11 0.80 ;
        RECT 3.85 4.80 4.11 5.15 ;
        RECT 4.36 0.60 4.62 0.95 ;
        RECT 9.08 0.60 9.34 0.95 ;
        RECT 7.55 4.09 7.81 5.15 ;
        RECT 0.545 2.44 9.355 2.60 ;
        RECT 3.85 0.45 4.11 2.60 ;
        RECT 3.85 2.44 4.11 5.15 ;
        RECT 4.345 2.415 4.635 2.625 ;
        RECT 9.065 2.415 9.355 2.625 ;
        RECT 7.535 2.415 7.825 2.625 ;
        RECT 10.37 0.60 10.63 0.95 ;
        RECT 10.37 4.09 10.63 5.15 ;
        RECT 7.135 3.28 10.645 3.44 ;
        RECT 10.355 3.255 10.645 3.465 ;
        RECT 10.37 3.28 10.63 5.15 ;
        RECT 12.03 0.60 12.29 0.95 ;
        RECT 12.03 4.09 12.29 5.15 ;
        RECT 8.665 2.86 15.335 3.02 ;
        RECT 12.015 2.835 12.305 3.045 ;
        RECT 12.03 2.86 12.29 5.15 ;
        RECT 13.37 0.60 13.63 0.95 ;
        RECT 13.37 4.09 13.63 5.15 ;
        RECT 13.355 3.28 16.865 3.44 ;
        RECT 13.355 3.255 13.645 3.465 ;
        RECT 13.37 3.28 13.63 5.15 ;
        RECT 14.66 0.60 14.92 0.95 ;
        RECT 19.38 0.60 19.64 0.95 ;
        RECT 16.19 4.09 16.45 5.15 ;
        RECT 19.89 0.45 20.15 0.80 ;
        RECT 19.89 4.80 20.15 5.15 ;
        RECT 14.645 2.44 23.455 2.60 ;
        RECT 14.645 2.415 14.935 2.625 ;
        RECT 19.365 2.415 19.655 2.625 ;
        RECT 16.175 2.415 16.465 2.625 ;
        RECT 19.89 0.45 20.15 2.60 ;
        RECT 19.89 2.44 20.15 5.15 ;
    LAYER Metal2 ;
        RECT 0.16 1.16 0.36 4.38 ;
        RECT 0.115 1.16 0.405 1.36 ;
        RECT 4.39 0.66 4.59 2.62 ;
        RECT 4.345 2.42 4.635 2.62 ;
        RECT 9.11 0.66 9.31 2.62 ;
        RECT 9.065 2.42 9.355 2.62 ;
        RECT 7.58 2.42 7.78 4.38 ;
        RECT 7.535 2.42 7.825 2.62 ;
        RECT 10.40 0.66 10.60 3.46 ;
        RECT 10.355 3.26 10.645 3.46 ;
        RECT 12.06 0.66 12.26 3.04 ;
        RECT 12.015 2.84 12.305 3.04 ;
        RECT 13.40 0.66 13.60 3.46 ;
        RECT 13.355 3.26 13.645 3.46 ;
        RECT 14.69 0.66 14.89 2.62 ;
        RECT 14.645 2.42 14.935 2.62 ;
        RECT 19.41 0.66 19.61 2.62 ;
        RECT 19.365 2.42 19.655 2.62 ;
        RECT 16.22 2.42 16.42 4.38 ;
        RECT 16.175 2.42 16.465 2.62 ;
        RECT 23.64 1.16 23.84 4.38 ;
        RECT 23.595 1.16 23.885 1.36 ;
  END
END LEDRLAT

END LIBRARY
