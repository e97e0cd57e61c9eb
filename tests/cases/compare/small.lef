# -----------------------------------------------------------------------------
# small.lef    Two macros for the area reader
# -----------------------------------------------------------------------------

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

PROPERTYDEFINITIONS
  MACRO CatenaDesignType STRING ;
END PROPERTYDEFINITIONS

SITE CoreSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 3.78 ;
END CoreSite

MACRO je_small_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN je_small_1 0 0 ;
  SIZE 1.44 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.20 1.50 0.60 1.90 ;
    END
  END A
  OBS
    LAYER Metal1 ;
      RECT 0.20 2.40 0.60 2.66 ;
  END
END je_small_1

MACRO je_wide_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN je_wide_1 0 0 ;
  SIZE 4.32 BY 3.78 ;
  SITE CoreSite ;
END je_wide_1

END LIBRARY
