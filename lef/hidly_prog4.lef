# Written by hilint.lef from hidly_prog4.gds and hidly_prog4.cdl; rebuilt by make.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO hidly_prog4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN hidly_prog4 0 0 ;
  SIZE 6.24 BY 4.62 ;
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
  PIN S0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.02 3.11 2.18 3.215 ;
        RECT 2.9 3.11 3.06 3.505 ;
        RECT 2.02 3.215 2.9 3.505 ;
    END
  END S0
  PIN S1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.41 3.065 3.57 3.215 ;
        RECT 4.29 3.065 4.45 4.005 ;
        RECT 3.41 3.215 4.29 3.505 ;
        RECT 3.41 3.505 3.57 4.005 ;
    END
  END S1
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.51 0.605 5.67 3.97 ;
        RECT 5.67 1.955 6.105 2.245 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.16 2.96 1.32 4.4 ;
        RECT 5 3.03 5.16 4.4 ;
        RECT 0 4.4 6.24 4.84 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 6.24 0.22 ;
        RECT 1.51 0.22 1.67 1.26 ;
        RECT 5 0.22 5.16 1.205 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.63 1 0.79 2.02 ;
      RECT 4.66 1.37 4.82 2.85 ;
      RECT 0.63 2.02 4.66 2.18 ;
      RECT 0.63 2.18 0.79 3.22 ;
      RECT 2.46 2.18 2.62 2.85 ;
      RECT 3.85 2.18 4.01 2.85 ;
  END
END hidly_prog4

END LIBRARY
