VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
PROPERTY prCellType "standard" ;
MACRO planted_library_property
  CLASS CORE ;
  SIZE 0.960 BY 4.070 ;
  SITE aon33_site ;
END planted_library_property

END LIBRARY
