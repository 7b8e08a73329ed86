# hv_inv_1: written by signoff/lef.py from the drawn GDS; do not edit by hand.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO hv_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN hv_inv_1 0 0 ;
  SIZE 2.4 BY 7.56 ;
  SYMMETRY X Y ;
  SITE unleak_hv_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.25 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.095 2.09 1.305 4.47 ;
        RECT 0.095 3.565 1.095 3.855 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.685 4.58 0.845 7.01 ;
        RECT 0 7.01 2.4 7.78 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.4 0.55 ;
        RECT 0.685 0.55 0.845 1.97 ;
    END
  END VSS
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.07 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.515 1.03 1.785 6.54 ;
        RECT 1.785 3.565 2.305 3.855 ;
    END
  END Y
END hv_inv_1

END LIBRARY
