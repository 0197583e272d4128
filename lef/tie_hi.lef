# Written by hilint.lef from tie_hi.gds and tie_hi.cdl; rebuilt by make.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tie_hi
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tie_hi 0 0 ;
  SIZE 1.92 BY 4.62 ;
  SYMMETRY X Y ;
  SITE HilintSite ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.095 3.03 1.305 3.97 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.61 3.03 0.77 4.4 ;
        RECT 0 4.4 1.92 4.84 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.92 0.22 ;
        RECT 0.61 0.22 0.77 1.205 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.12 0.605 1.28 1.42 ;
      RECT 0.59 1.42 1.28 1.58 ;
      RECT 0.59 1.58 0.885 2.8 ;
  END
END tie_hi

END LIBRARY
