# Written by hilint.lef from fill_x1.gds and fill_x1.cdl; rebuilt by make.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO fill_x1
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN fill_x1 0 0 ;
  SIZE 0.48 BY 4.62 ;
  SYMMETRY X Y ;
  SITE HilintSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.4 0.48 4.84 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 0.48 0.22 ;
    END
  END VSS
END fill_x1

END LIBRARY
