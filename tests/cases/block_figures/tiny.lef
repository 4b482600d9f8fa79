# Test input of tests/cli/test_block_figures.sh (scripts/block/figures.py),
# written by hand: one macro on the project's site bexlay_tall
# (lef/bexlay_tall_site.lef), 4.80 x 15.12 um, with a differential input
# A / A_N on Metal2 and a VCC rail on Metal1.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tiny
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tiny 0 0 ;
  SIZE 4.800 BY 15.120 ;
  SYMMETRY X Y ;
  SITE bexlay_tall ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.900 1.900 1.100 2.500 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.900 1.900 2.100 2.500 ;
    END
  END A_N
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 14.640 4.800 15.600 ;
    END
  END VCC
END tiny

END LIBRARY
