# Written by hilint.lef from hilint11t.yaml; rebuilt by make.
VERSION 5.8 ;

SITE HilintSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 4.620 ;
END HilintSite

END LIBRARY
