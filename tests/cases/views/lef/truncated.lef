VERSION 5.7 ;
MACRO sample
  CLASS CORE ;
  SIZE 1.380 BY 5.100 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.785 0.315 1.955 ;
      LAYER met1 ;
