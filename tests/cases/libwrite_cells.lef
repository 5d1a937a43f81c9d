# Made-up cell macros for the Liberty area tests
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE CaseSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 3.78 ;
END CaseSite

MACRO case_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN case_inv_1 0 0 ;
  SIZE 1.92 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CaseSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
  END Y
END case_inv_1

MACRO case_xor2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN case_xor2_1 0 0 ;
  SIZE 4.80 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CaseSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
  END B
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
  END X
END case_xor2_1

MACRO case_fill_1
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN case_fill_1 0 0 ;
  SYMMETRY X Y ;
  SITE CaseSite ;
END case_fill_1

END LIBRARY
