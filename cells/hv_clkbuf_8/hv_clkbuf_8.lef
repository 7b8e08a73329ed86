# hv_clkbuf_8: written by signoff/lef.py from the drawn GDS; do not edit by hand.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO hv_clkbuf_8
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN hv_clkbuf_8 0 0 ;
  SIZE 10.08 BY 7.56 ;
  SYMMETRY X Y ;
  SITE unleak_hv_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 2.538 LAYER Metal1 ;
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
        RECT 4.005 4.5 4.165 7.01 ;
        RECT 5.665 4.5 5.825 7.01 ;
        RECT 7.325 4.5 7.485 7.01 ;
        RECT 8.985 4.5 9.145 7.01 ;
        RECT 0 7.01 10.08 7.78 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 10.08 0.55 ;
        RECT 0.685 0.55 0.845 1.75 ;
        RECT 2.345 0.55 2.505 1.75 ;
        RECT 4.005 0.55 4.165 1.75 ;
        RECT 5.665 0.55 5.825 1.75 ;
        RECT 7.325 0.55 7.485 1.75 ;
        RECT 8.985 0.55 9.145 1.75 ;
    END
  END VSS
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 5.0832 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.175 1.15 3.335 3.46 ;
        RECT 4.835 1.15 4.995 3.46 ;
        RECT 6.495 1.15 6.655 3.46 ;
        RECT 8.155 1.15 8.315 6.46 ;
        RECT 3.175 3.46 8.155 3.75 ;
        RECT 3.175 3.75 3.335 6.46 ;
        RECT 4.835 3.75 4.995 6.46 ;
        RECT 6.495 3.75 6.655 6.46 ;
    END
  END X
  OBS
    LAYER Metal1 ;
      RECT 1.515 1.15 1.675 6.46 ;
      RECT 1.675 1.99 2.97 2.25 ;
      RECT 0.615 2.86 0.915 3.16 ;
      RECT 2.275 2.86 2.575 3.16 ;
      RECT 3.935 2.86 4.235 3.16 ;
      RECT 5.595 2.86 5.895 3.16 ;
      RECT 7.255 2.86 7.555 3.16 ;
      RECT 8.915 2.86 9.215 3.16 ;
      RECT 1.675 4.05 2.97 4.31 ;
  END
END hv_clkbuf_8

END LIBRARY
