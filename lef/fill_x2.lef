# Written by hilint.lef from fill_x2.gds and fill_x2.cdl; rebuilt by make.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO fill_x2
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN fill_x2 0 0 ;
  SIZE 0.96 BY 4.62 ;
  SYMMETRY X Y ;
  SITE HilintSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.4 0.96 4.84 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 0.96 0.22 ;
    END
  END VSS
END fill_x2

END LIBRARY
