VERSION 5.7 ;
MACRO square_pin
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.460 BY 5.100 ;
  SYMMETRY X Y ;
  SITE pavise_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.785 0.315 1.955 ;
    END
  END A
END square_pin
END LIBRARY
