VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE demo_site
  CLASS CORE ;
  SIZE 0.5 BY 4 ;
END demo_site

MACRO demo_inv
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.5 BY 4 ;
  SITE demo_site ;
  PIN A
    DIRECTION INPUT ;
  END A
END demo_inv

MACRO demo_no_size
  CLASS CORE ;
  ORIGIN 0 0 ;
  SITE demo_site ;
END demo_no_size

MACRO demo_text_size
  CLASS CORE ;
  SIZE 1.5 BY four ;
END demo_text_size

MACRO demo_two_sizes
  CLASS CORE ;
  SIZE 1.5 BY 4 ;
  SIZE 2 BY 4 ;
END demo_two_sizes

END LIBRARY
