# hv_clkbuf_8: written by signoff/lef.py from the drawn GDS; do not edit by hand.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO hv_clkbuf_8
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN hv_clkbuf_8 0 0 ;
  SIZE 10.56 BY 7.56 ;
  SYMMETRY X Y ;
  SITE unleak_hv_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 2.448 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.095 1.99 1.305 4.31 ;
        RECT 0.095 3.46 1.095 3.75 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.685 4.5 0.845 7.01 ;
        RECT 2.345 4.5 2.505 7.01 ;
        RECT 2.855 4.5 3.015 7.01 ;
        RECT 4.515 4.5 4.675 7.01 ;
        RECT 6.175 4.5 6.335 7.01 ;
        RECT 7.835 4.5 7.995 7.01 ;
        RECT 9.495 4.5 9.655 7.01 ;
        RECT 0 7.01 10.56 7.78 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 10.56 0.55 ;
        RECT 0.685 0.55 0.845 1.7 ;
        RECT 2.345 0.55 2.505 1.7 ;
        RECT 2.855 0.55 3.015 1.75 ;
        RECT 4.515 0.55 4.675 1.75 ;
        RECT 6.175 0.55 6.335 1.75 ;
        RECT 7.835 0.55 7.995 1.75 ;
        RECT 9.495 0.55 9.655 1.75 ;
    END
  END VSS
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 5.0832 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.685 1.15 3.845 3.46 ;
        RECT 5.345 1.15 5.505 3.46 ;
        RECT 7.005 1.15 7.165 3.46 ;
        RECT 8.665 1.15 8.825 6.46 ;
        RECT 3.685 3.46 8.665 3.75 ;
        RECT 3.685 3.75 3.845 6.46 ;
        RECT 5.345 3.75 5.505 6.46 ;
        RECT 7.005 3.75 7.165 6.46 ;
    END
  END X
  OBS
    LAYER Metal1 ;
      RECT 1.515 1.1 1.675 6.46 ;
      RECT 1.675 1.99 3.48 2.25 ;
      RECT 0.615 2.86 0.915 3.16 ;
      RECT 2.275 2.86 2.575 3.16 ;
      RECT 2.785 2.86 3.085 3.16 ;
      RECT 4.445 2.86 4.745 3.16 ;
      RECT 6.105 2.86 6.405 3.16 ;
      RECT 7.765 2.86 8.065 3.16 ;
      RECT 9.425 2.86 9.725 3.16 ;
      RECT 1.675 4.05 3.48 4.31 ;
  END
END hv_clkbuf_8

END LIBRARY
