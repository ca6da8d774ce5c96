VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO TIEHL
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN TIEHL 0 0 ;
  SIZE 2.40 BY 5.88 ;
  SYMMETRY X Y ;
  SITE cilt_hv ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.00 -0.24 2.40 0.24 ;
        RECT 1.07 0.00 1.33 0.76 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.00 5.64 2.40 6.12 ;
        RECT 1.07 4.09 1.33 5.88 ;
    END
  END VDD
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.90 0.60 2.16 0.95 ;
        RECT 1.81 1.18 2.31 1.34 ;
        RECT 1.90 0.60 2.16 1.34 ;
    END
  END LO
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.24 4.09 0.50 5.15 ;
        RECT 0.09 3.70 0.59 3.86 ;
        RECT 0.24 3.70 0.50 5.15 ;
    END
  END HI
  OBS
    LAYER Metal1 ;
        RECT 0.24 0.60 0.50 0.95 ;
        RECT 0.225 1.18 0.915 1.34 ;
        RECT 0.24 0.60 0.50 1.34 ;
        RECT 1.90 4.09 2.16 5.15 ;
        RECT 1.485 3.70 2.175 3.86 ;
        RECT 1.90 3.70 2.16 5.15 ;
  END
END TIEHL

END LIBRARY
