VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO BUF_X2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN BUF_X2 0 0 ;
  SIZE 3.36 BY 5.88 ;
  SYMMETRY X Y ;
  SITE cilt_hv ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.00 -0.24 3.36 0.24 ;
        RECT 1.135 0.00 1.395 0.76 ;
        RECT 2.795 0.00 3.055 0.76 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.00 5.64 3.36 6.12 ;
        RECT 1.135 4.09 1.395 5.88 ;
        RECT 2.795 4.09 3.055 5.88 ;
    END
  END VDD
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.965 0.60 2.225 0.95 ;
        RECT 1.965 4.09 2.225 5.15 ;
        RECT 1.845 1.60 2.41 1.76 ;
        RECT 1.95 1.575 2.24 1.785 ;
        RECT 1.965 1.60 2.225 5.15 ;
    END
  END X
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.495 1.60 1.06 1.76 ;
    END
  END A
  OBS
    LAYER Metal1 ;
        RECT 0.305 0.60 0.565 0.95 ;
        RECT 0.305 4.09 0.565 5.15 ;
        RECT 0.29 1.18 2.64 1.34 ;
        RECT 0.305 0.60 0.565 1.34 ;
        RECT 0.29 1.155 0.58 1.365 ;
    LAYER Metal2 ;
        RECT 0.335 1.16 0.535 4.38 ;
        RECT 0.29 1.16 0.58 1.36 ;
        RECT 1.995 0.66 2.195 1.78 ;
        RECT 1.95 1.58 2.24 1.78 ;
  END
END BUF_X2

END LIBRARY
