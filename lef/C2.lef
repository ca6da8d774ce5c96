VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO C2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN C2 0 0 ;
  SIZE 6.72 BY 5.88 ;
  SYMMETRY X Y ;
  SITE cilt_hv ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.00 -0.24 6.72 0.24 ;
        RECT 0.35 0.00 0.61 0.76 ;
        RECT 4.77 0.00 5.03 0.61 ;
        RECT 5.28 0.00 5.54 0.76 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.00 5.64 6.72 6.12 ;
        RECT 0.35 4.09 0.61 5.88 ;
        RECT 4.77 4.99 5.03 5.88 ;
        RECT 5.28 4.09 5.54 5.88 ;
    END
  END VDD
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.515 1.18 1.085 1.34 ;
    END
  END B
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.36 1.60 1.93 1.76 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.11 0.60 6.37 0.95 ;
        RECT 6.11 4.09 6.37 5.15 ;
        RECT 3.58 1.60 6.385 1.76 ;
        RECT 6.095 1.575 6.385 1.785 ;
        RECT 6.11 1.60 6.37 5.15 ;
    END
  END Y
  OBS
    LAYER Metal1 ;
        RECT 1.88 0.60 2.14 0.95 ;
        RECT 1.88 4.09 2.14 5.15 ;
        RECT 2.39 0.45 2.65 0.80 ;
        RECT 2.39 4.80 2.65 5.15 ;
        RECT 1.865 1.18 5.955 1.34 ;
        RECT 1.88 0.60 2.14 1.34 ;
        RECT 1.865 1.155 2.155 1.365 ;
        RECT 2.39 0.45 2.65 1.34 ;
        RECT 2.39 1.18 2.65 5.15 ;
    LAYER Metal2 ;
        RECT 1.91 1.16 2.11 4.38 ;
        RECT 1.865 1.16 2.155 1.36 ;
        RECT 6.14 0.66 6.34 1.78 ;
        RECT 6.095 1.58 6.385 1.78 ;
  END
END C2

END LIBRARY
