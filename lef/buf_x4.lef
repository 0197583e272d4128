# Written by hilint.lef from buf_x4.gds and buf_x4.cdl; rebuilt by make.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO buf_x4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN buf_x4 0 0 ;
  SIZE 4.32 BY 4.62 ;
  SYMMETRY X Y ;
  SITE HilintSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.53 1.42 0.825 2.8 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.06 0.695 2.26 3.925 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.55 3.03 0.71 4.4 ;
        RECT 1.57 3.03 1.73 4.4 ;
        RECT 2.59 3.03 2.75 4.4 ;
        RECT 3.61 3.03 3.77 4.4 ;
        RECT 0 4.4 4.32 4.84 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.32 0.22 ;
        RECT 0.55 0.22 0.71 1.205 ;
        RECT 1.57 0.22 1.73 1.205 ;
        RECT 2.59 0.22 2.75 1.205 ;
        RECT 3.61 0.22 3.77 1.205 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.06 0.605 1.22 3.97 ;
      RECT 2.055 0.605 2.265 1.995 ;
      RECT 3.075 0.605 3.285 3.97 ;
      RECT 1.22 1.42 1.41 1.58 ;
      RECT 2.055 1.995 3.075 2.205 ;
      RECT 2.055 2.205 2.265 3.97 ;
      RECT 1.22 2.64 1.41 2.8 ;
  END
END buf_x4

END LIBRARY
