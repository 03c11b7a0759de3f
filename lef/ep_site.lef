VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE ep_site
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.48 BY 5.04 ;
END ep_site

END LIBRARY
