# hv_buf_4: written by signoff/lef.py from the drawn GDS; do not edit by hand.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO hv_buf_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN hv_buf_4 0 0 ;
  SIZE 6.24 BY 7.56 ;
  SYMMETRY X Y ;
  SITE unleak_hv_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.25 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.095 2.15 1.305 4.4 ;
        RECT 0.095 3.505 1.095 3.795 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.685 4.58 0.845 7.01 ;
        RECT 2.025 4.58 2.185 7.01 ;
        RECT 3.685 4.58 3.845 7.01 ;
        RECT 5.345 4.58 5.505 7.01 ;
        RECT 0 7.01 6.24 7.78 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 6.24 0.55 ;
        RECT 0.685 0.55 0.845 1.97 ;
        RECT 2.025 0.55 2.185 1.97 ;
        RECT 3.685 0.55 3.845 1.97 ;
        RECT 5.345 0.55 5.505 1.97 ;
    END
  END VSS
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 2.48 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.855 1.03 3.015 3.505 ;
        RECT 4.515 1.03 4.675 6.54 ;
        RECT 2.855 3.505 4.515 3.795 ;
        RECT 2.855 3.795 3.015 6.54 ;
    END
  END X
  OBS
    LAYER Metal1 ;
      RECT 1.515 1.03 1.675 6.54 ;
      RECT 1.675 2.15 2.65 2.41 ;
      RECT 0.615 2.86 0.915 3.16 ;
      RECT 1.955 2.86 2.255 3.16 ;
      RECT 3.615 2.86 3.915 3.16 ;
      RECT 5.275 2.86 5.575 3.16 ;
      RECT 1.675 4.14 2.65 4.4 ;
  END
END hv_buf_4

END LIBRARY
