VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO planted_unparsed
  CLASS CORE ;
  SIZE 0.960 BY 4.070 ;
  SITE aon33_site ;
  EEQ planted_property ;
END planted_unparsed

END LIBRARY
