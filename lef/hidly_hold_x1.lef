# Written by hilint.lef from hidly_hold_x1.gds and hidly_hold_x1.cdl; rebuilt by make.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO hidly_hold_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN hidly_hold_x1 0 0 ;
  SIZE 2.88 BY 4.62 ;
  SYMMETRY X Y ;
  SITE HilintSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.29 1.37 0.45 2.85 ;
        RECT 0.135 1.955 0.29 2.245 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.15 0.575 2.31 4.005 ;
        RECT 2.31 1.955 2.745 2.245 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.37 3.1 1.53 4.4 ;
        RECT 0 4.4 2.88 4.84 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.88 0.22 ;
        RECT 1.37 0.22 1.53 1.14 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.63 1 0.79 2.02 ;
      RECT 1.48 1.37 1.64 2.85 ;
      RECT 0.63 2.02 1.48 2.18 ;
      RECT 0.63 2.18 0.79 3.22 ;
  END
END hidly_hold_x1

END LIBRARY
