VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO INV_X4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN INV_X4 0 0 ;
  SIZE 3.84 BY 5.88 ;
  SYMMETRY X Y ;
  SITE cilt_hv ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.00 -0.24 3.84 0.24 ;
        RECT 0.13 0.00 0.39 0.76 ;
        RECT 1.79 0.00 2.05 0.76 ;
        RECT 3.45 0.00 3.71 0.76 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.00 5.64 3.84 6.12 ;
        RECT 0.13 4.09 0.39 5.88 ;
        RECT 1.79 4.09 2.05 5.88 ;
        RECT 3.45 4.09 3.71 5.88 ;
    END
  END VDD
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.96 0.60 1.22 0.95 ;
        RECT 2.62 0.60 2.88 0.95 ;
        RECT 0.96 4.09 1.22 5.15 ;
        RECT 2.62 4.09 2.88 5.15 ;
        RECT 0.945 1.60 2.895 1.76 ;
        RECT 0.945 1.575 1.235 1.785 ;
        RECT 2.605 1.575 2.895 1.785 ;
        RECT 0.96 1.60 1.22 5.15 ;
        RECT 2.62 1.60 2.88 5.15 ;
    END
  END Y
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.545 1.18 3.295 1.34 ;
    END
  END A
  OBS
    LAYER Metal2 ;
        RECT 0.99 0.66 1.19 1.78 ;
        RECT 0.945 1.58 1.235 1.78 ;
        RECT 2.65 0.66 2.85 1.78 ;
        RECT 2.605 1.58 2.895 1.78 ;
  END
END INV_X4

END LIBRARY
