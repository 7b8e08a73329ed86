# hv_tbuf_2: the test buffer's size only (tests/cases/charlib), written by hand for its cell area.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO hv_tbuf_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 4.32 BY 7.56 ;
  SITE unleak_hv_site ;
END hv_tbuf_2

END LIBRARY
