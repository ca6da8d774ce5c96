VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO XOR2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN XOR2 0 0 ;
  SIZE 6.24 BY 5.88 ;
  SYMMETRY X Y ;
  SITE cilt_hv ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.00 -0.24 6.24 0.24 ;
        RECT 1.075 0.00 1.335 0.76 ;
        RECT 4.075 0.00 4.335 0.76 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.00 5.64 6.24 6.12 ;
        RECT 1.075 4.09 1.335 5.88 ;
        RECT 3.245 4.09 3.505 5.88 ;
    END
  END VDD
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.66 2.44 3.09 2.60 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.49 2.86 3.92 3.02 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.415 0.60 2.675 0.95 ;
        RECT 5.735 0.60 5.995 0.95 ;
        RECT 4.905 4.09 5.165 5.15 ;
        RECT 2.40 1.60 6.01 1.76 ;
        RECT 2.40 1.575 2.69 1.785 ;
        RECT 5.72 1.575 6.01 1.785 ;
        RECT 4.89 1.575 5.18 1.785 ;
    END
  END Y
  OBS
    LAYER Metal1 ;
        RECT 0.245 0.60 0.505 0.95 ;
        RECT 0.245 4.09 0.505 5.15 ;
        RECT 0.23 1.18 5.58 1.34 ;
        RECT 0.245 0.60 0.505 1.34 ;
        RECT 0.23 1.155 0.52 1.365 ;
        RECT 1.905 0.60 2.165 0.95 ;
        RECT 1.905 4.09 2.165 5.15 ;
        RECT 1.89 2.02 4.75 2.18 ;
        RECT 1.89 1.995 2.18 2.205 ;
        RECT 1.89 1.995 2.18 2.205 ;
        RECT 2.415 4.09 2.675 5.15 ;
        RECT 4.075 4.09 4.335 5.15 ;
        RECT 5.735 4.09 5.995 5.15 ;
        RECT 2.40 3.70 6.01 3.86 ;
        RECT 2.415 3.70 2.675 5.15 ;
        RECT 4.075 3.70 4.335 5.15 ;
        RECT 5.735 3.70 5.995 5.15 ;
    LAYER Metal2 ;
        RECT 0.275 1.16 0.475 4.38 ;
        RECT 0.23 1.16 0.52 1.36 ;
        RECT 1.935 0.66 2.135 2.20 ;
        RECT 1.89 2.00 2.18 2.20 ;
        RECT 1.935 2.00 2.135 4.38 ;
        RECT 1.89 2.00 2.18 2.20 ;
        RECT 2.445 0.66 2.645 1.78 ;
        RECT 2.40 1.58 2.69 1.78 ;
        RECT 5.765 0.66 5.965 1.78 ;
        RECT 5.72 1.58 6.01 1.78 ;
        RECT 4.935 1.58 5.135 4.38 ;
        RECT 4.89 1.58 5.18 1.78 ;
  END
END XOR2

END LIBRARY
