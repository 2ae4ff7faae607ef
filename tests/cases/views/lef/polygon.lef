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
        RECT 0.130 1.700 1.000 1.840 ;
        POLYGON 0.860 1.700 1.000 1.700 1.000 3.000 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 1.380 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
    END
  END VGND
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.189000 ;
    PORT
      LAYER li1 ;
        RECT 1.065 1.105 1.235 3.995 ;
    END
  END Y
  OBS
      LAYER li1 ;
        RECT 0.605 0.425 0.775 1.275 ;
  END
END sample
END LIBRARY
